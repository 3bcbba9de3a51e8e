Trip voltage against line length
================================

The line length N sets how deep a droop of VDDT the detector must see before
it trips. The control line has N stages and the experimental line N - 2, so
at equal supplies the experimental edge arrives two stage delays early. A
droop has to slow the N - 2 test stages by those two stage delays (less or
more by each sampler's offset in place) before a sampler changes. Without
the offsets the test stage must be N / (N - 2) times as slow as a control
stage at the trip: 1.5 for N = 6, 1.33 for N = 8, 1.2 for N = 12 and 1.14
for N = 16. A longer line therefore trips at a smaller droop, and costs
10 sites (4.80 um) of width for every two stages it adds.

Only odds_detector_8 is signed off. The generator draws any even N from 4
to 24, and this study sweeps N = 6, 8, 12 and 16 at tt and ss to show the
designer of a droop monitor what each length would give. Every length is
drawn, extracted and swept with the same code that signs off N = 8.

How the study runs
------------------

``make study`` runs outside CI. For each N it draws the block
(``python -m odds.detector N``) and writes its hdl21 schematic
(``python -m odds.netlists --detector N``) under ``build/study``. It then
runs ``signoff sim`` on ``signoff/trip_study.toml`` once for each N and
corner, with ``-D stages=N``. That configuration names the drawn block and
its schematic, and signoff extracts the block and hands the bench its model
header and extracted netlist, as it does for bench detector_sweep on
odds_detector_8. The bench is detector_sweep itself, with ``--stages N
--sweep-only``, so the scan, the bisection to 1 mV and the schematic run are
those of the benches document (section "Detector sweep").

The hand estimate predicts every length from one set of single-stage delays
and stand-in offsets, so it runs once per corner, in bench detector_sweep of
``signoff/odds.toml`` on the signed-off block. That run also sweeps N = 8
again, and the study's own N = 8 trips must lie within 1 mV of it (the
bisection's resolution) for both outputs, extracted and schematic, or the
study stops and writes no data. Detect and calibrate of N = 8 lie at least
5 mV apart, so a swapped output fails this comparison.

At most four runs go at once, each with one core (``-j 1``) and its own
folder under ``build/study/runs``. The trips go to ``doc/trip_study.csv``
and the time of every part to ``doc/trip_study_times.csv``. Both files are
written by ``odds/trip_study.py`` and committed. ``make`` draws
``build/trip_study.png`` from the committed data (VDDT / VDD at each trip
against N, one panel per corner), and the table below is printed from the
same data by ``build/venv/bin/python -m odds.trip_study table
doc/trip_study.csv``.

Results
-------

The figures come from ``make study`` at ce59ce6. Each entry is VDDT / VDD at
the trip, with the droop VDD - VDDT in mV in parentheses. The extracted
(ext.) and schematic (sch.) trips are found to 1 mV. The last column gives
the larger of the estimate's two differences from the extracted trips, and
which output it belongs to.

==  ======  =============  =============  =============  =============  =============  =============  ==============
N   corner  detect, ext.   detect, sch.   detect, hand   cal., ext.     cal., sch.     cal., hand     hand - ext.
==  ======  =============  =============  =============  =============  =============  =============  ==============
6   tt      0.87760 (147)  0.88906 (133)  0.87595 (149)  0.87344 (152)  0.84427 (187)  0.87140 (154)  -2.4 mV (cal.)
8   tt      0.90365 (116)  0.91406 (103)  0.90291 (117)  0.89948 (121)  0.87708 (148)  0.89849 (122)  -1.2 mV (cal.)
12  tt      0.93281 (81)   0.94062 (71)   0.93265 (81)   0.92917 (85)   0.91354 (104)  0.92895 (85)   -0.3 mV (cal.)
16  tt      0.94896 (61)   0.95469 (54)   0.94898 (61)   0.94583 (65)   0.93333 (80)   0.94623 (65)   +0.5 mV (cal.)
6   ss      0.88750 (122)  0.89773 (110)  0.88571 (123)  0.88239 (127)  0.85511 (156)  0.88086 (129)  -1.9 mV (det.)
8   ss      0.91193 (95)   0.92102 (85)   0.91105 (96)   0.90682 (101)  0.88636 (123)  0.90600 (102)  -1.0 mV (det.)
12  ss      0.93864 (66)   0.94602 (58)   0.93862 (66)   0.93466 (71)   0.92045 (86)   0.93473 (70)   +0.1 mV (cal.)
16  ss      0.95341 (50)   0.95852 (45)   0.95357 (50)   0.95000 (54)   0.93864 (66)   0.95038 (54)   +0.4 mV (cal.)
==  ======  =============  =============  =============  =============  =============  =============  ==============

The N = 8 rows are the figures that the detector document lists for the CI
run of 4bb1571, to the last digit, and detector_sweep printed them again in
this run.

What the trend shows
--------------------

A longer line trips at a smaller droop, as expected. Going from N = 8 to
N = 16 nearly halves the droop at either trip, from 116 to 61 mV for detect
at tt and from 95 to 50 mV at ss, and so does going from N = 6 to N = 12.
Every trip of the study lies inside the band of 0.8 to 0.97 of VDD that the
specification sets for N = 8. The highest is the schematic's detect at
N = 16 and ss, at 0.9585.

Detect changes first at every length and corner, in the extracted runs, on
the schematic and in the estimate. The two extracted trips lie 5.0 mV (tt)
and 5.5 mV (ss) apart for N = 6 and 8, and the gap narrows to 3.8 and
3.7 mV at N = 16.

The schematic puts calibrate lower and detect higher than the extracted
block at every length, as it does for N = 8. In millivolts the shift
shrinks as the line grows. Calibrate's schematic trip lies 35.0 mV below
the extracted one at N = 6 and tt, 26.9 mV at N = 8, 18.8 mV at N = 12 and
15.0 mV at N = 16 (29.5 to 12.3 mV at ss). As a share of the droop it hardly
moves: at every length and corner the schematic needs 22 to 23 % more droop
than the extracted block for calibrate to change, and 9 to 12 % less for
detect. The stretch bound of 25 mV on this shift applies to N = 8 only,
which misses it at tt.

The hand estimate, built from the extracted slices without the block's
wiring, lands within 2.4 mV of the extracted trips at every length and
corner. Its error is largest at N = 6 (2.4 mV at tt, 1.9 mV at ss) and is
0.5 mV or less for N = 12 and 16.

Cost
----

``make study`` at ce59ce6 printed these core-minutes. The machine has 8
cores and ran other characterisation and bench runs at the same time (a load
average of about 13 when the study started), so these times depend on that
load.

================================================  ==========  ==========
Part                                              tt          ss
================================================  ==========  ==========
detector_sweep, N = 8 and the hand estimate       5.716       4.848
trip_sweep, N = 6                                 2.993       2.513
trip_sweep, N = 8                                 3.656       2.855
trip_sweep, N = 12                                4.594       4.016
trip_sweep, N = 16                                6.568       4.721
================================================  ==========  ==========

Drawing the four blocks and writing their schematics took 0.273
core-minutes in all. The whole target took 42.758 core-minutes and 787 s,
which GNU time recorded again in ``build/times.txt`` (787 s, 2565.5 s of
processor time). Each sweep run includes signoff's extraction of its block.

Mismatch
--------

Mismatch is judged at two fixed points on odds_detector_8 only, because a
sweep of every sample would cost about 32 core-minutes. Bench
detector_points (benches document, section "Detector points under
mismatch") runs one deck per sample on the extracted block at tt. VDDT is
held at 0.97 of VDD, where neither output may change, and then at 0.8 of
VDD, where both must have changed. The stretch rows points_hold and
points_flip of ``signoff/odds.toml`` print the share of the 30 samples that
met each point.

In ``signoff sim signoff/odds.toml detector_points --samples 30`` at 38b801e
all 30 samples held at 0.97 and all 30 had flipped by 0.8, and
``signoff run signoff/odds.toml --only spec`` at 31f7bf4 printed the same
figures for every sample. No sample failed, so none is listed here.

=====================================  =====================  ============
Lag of the test edge behind the        30 samples             nominal
control edge at the samplers
=====================================  =====================  ============
VDDT at 0.97 of VDD                    -71.45 to -57.66 ps,   -66.55 ps
                                       sigma 3.15 ps
VDDT at 0.8 of VDD                     127.3 to 149.4 ps,     133.80 ps
                                       sigma 5.94 ps
=====================================  =====================  ============

Both points keep a wide margin from the trips. Between them the nominal lag
grows by about 200 ps over 204 mV of VDDT, about 1 ps per mV, so a sigma of
3 to 6 ps in the lag stands for a few mV of trip, against some 80 mV from
0.97 of VDD down to either trip at tt. This is a reading of the slope
between the two points, not a sweep of the samples.
