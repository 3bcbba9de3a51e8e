Benches
=======

Two of our benches measure single cells: ``sample_tau`` gives the
regeneration time constant of odds_sample_1 for the specification row tau,
and ``kit_compare`` puts odds_delay_1 and odds_sample_1 beside the kit cells
they replace, sg13g2_buf_1 and sg13g2_dfrbp_1. The row tau is a stretch row: it prints tau
beside 300 ps, the conservative bound taken in the metastability estimate of
"Experimental Verification of Fast Voltage Droop Correction Circuits"
(section III-E), and gates nothing. Both benches are signoff commands
(``benches/sample_tau.py``, ``benches/kit_compare.py``). signoff runs each once
per corner in a folder of its own and hands it the model header, the cells'
netlist (extracted where there is a layout) and the corner. The decks are
written by ``odds/cellbench.py``, and the search and fit for tau are plain
functions over transient records in ``odds/metastability.py``.

Every deck drives its inputs with straight ramps whose 20 % to 80 % time is
the kit's second index slew, 96.6 ps, and loads the output with the second
index load, 23.4 fF, so that each delay can be read against the same point of
a Liberty table. Delays are taken from input 50 % to output 50 %.

Regeneration time constant
--------------------------

A latch that samples its data right at the metastable offset hangs for as
long as it likes. Slightly away from it, the latch starts with a small
imbalance and amplifies it by e^(t/tau), so clock-to-Q grows as tau times the
log of the distance from that offset. We find the offset and then fit the
slope.

1. Bisection of the data-to-clock offset (D rising, its 50 % point that far
   ahead of CLK's) from -300 ps to +300 ps. Each run first clocks in a 0, so Q
   starts low, and ends with Q and the supply current read out. A run counts
   as settled when Q is within 10 % of a rail and VDD draws at most 1 uA; a
   latch that still hangs draws tens of uA, even where its Q already looks low.
   A run that has not settled is run again, longer, and a run that never
   settles stops the bench.
2. Below 1 ps the data ramp stays where it is and the remaining offset is a DC
   shift of D, the offset times the ramp's slope. The bisection goes on over
   twice the coarse bracket to 1e-18 s.
3. Seven runs at 0.1 fs to 100 fs above the metastable offset, half a decade
   apart, give clock-to-Q. Tau is minus the slope of the least-squares line of
   clock-to-Q against the natural log of that distance. The fit needs five
   points over at least a decade, and every point within a tenth of tau of the
   line.

Step 2 and a grid of breakpoints every 1 ps around the clock edge are there
because ngspice's own step choice made the result jump. Where a moving ramp
corner or a changed state led ngspice to another step sequence through the
sampling, the latch behaved as if the offset had moved by 1e-16 to 1e-15 s,
and clock-to-Q jumped by up to a third of tau from one point of the sweep to
the next. With the grid, the points lie smoothly on the line from 1e-17 s to
1e-13 s. Above about 1e-13 s the latch no longer starts from a small imbalance
and the slope falls off (by 3 to 5 % at 1e-13 s and about 10 % at 1e-12 s),
which is why the sweep stops there.

Results
-------

==========================  ==========  ==========  ==========  ==========
Figure                      schematic,  extracted,  schematic,  extracted,
                            tt          tt          ss          ss
==========================  ==========  ==========  ==========  ==========
tau                         63.9 ps     83.9 ps     122.1 ps    164.6 ps
metastable offset           -14.8 ps    -0.4 ps     -26.7 ps    -3.8 ps
worst point off the line    1.2 ps      1.3 ps      2.2 ps      2.5 ps
==========================  ==========  ==========  ==========  ==========

The parasitic capacitance of the drawn cell raises tau by about a third.
The metastable offset is negative, so D may still rise a little after the
clock's 50 % point and be taken, because the master's transmission gate only
closes as the buffered clock switches.

As a second estimate, ``tests/test_cellbench.py`` holds the schematic with CLK
high and both master nodes started at VDD/2, lets the operating point settle
on the latch's metastable point, and runs a pole-zero analysis. The one pole
in the right half-plane is 1/tau of the linearised circuit: 66.5 ps at tt
against 63.9 ps from the fit, and 126.4 ps at ss (one run of the same deck)
against 122.1 ps. The test allows 20 %. On the extracted netlist the
pole-zero analysis gave up at its iteration limit, so the check stays on the
schematic.

Kit comparison
--------------

``kit_compare`` prints, for each corner, the rise and fall delays of
odds_delay_1 and sg13g2_buf_1, the rise and fall clock-to-Q of odds_sample_1
and sg13g2_dfrbp_1 (data settled 400 ps ahead, RESET_B tied high), and tau and
the metastable offset of both flip-flops from the search above. Names carry
their unit, as in ``odds_delay_1_rise_ps``. Setup and hold of both
flip-flops come from the characteriser's own search (``odds/constraint.py``
driven by ``odds/sequential.py``), at the bench's slew on D and CLK and its
load, so that they are taken exactly as in our Liberty but at one point.

Two ratios close the list: ``delay_ratio`` is the larger of odds_delay_1's
rise and fall delay over sg13g2_buf_1's, and ``clock_to_q_ratio`` the same
for the two flip-flops. The stretch rows delay_vs_kit and clock_to_q_vs_kit of
``signoff/odds.toml`` read them against 1. They never gate, but they make
signoff run the bench in every CI run and print its figures.

All netlists extracted:

================================  ==================  ==================
Figure                            tt                  ss
================================  ==================  ==================
odds_delay_1 rise / fall          133.7 / 125.9 ps    194.6 / 186.1 ps
sg13g2_buf_1 rise / fall          142.2 / 134.6 ps    206.4 / 197.9 ps
odds_sample_1 clock-to-Q r / f    245.8 / 235.5 ps    372.4 / 356.4 ps
sg13g2_dfrbp_1 clock-to-Q r / f   258.5 / 247.2 ps    391.1 / 381.1 ps
odds_sample_1 tau                 83.9 ps             164.6 ps
sg13g2_dfrbp_1 tau                77.7 ps             145.5 ps
================================  ==================  ==================

The delay of odds_delay_1 agrees with our tt Liberty at the same point to
0.01 %, and the test holds it to 1 %. sg13g2_buf_1 reads about 5 % faster
than the kit's own tables, which were made with another extraction and input
waveform, and the test allows 10 %. The kit's sg13g2_dfrbp_1 tables give 287
and 262 ps of clock-to-Q at this point, 5 to 10 % above ours.

Cost
----

Both benches print how many transients they ran and the processor minutes
that ngspice took. One search for tau is about 38 transients: ten coarse
steps, 21 fine ones and seven sweep points, plus a longer run now and then
for a point that had not settled. On this machine, with all cells extracted,
sample_tau took 0.58 core-minutes at tt and 0.69 at ss, and kit_compare 1.36
at each corner, most of it in the two searches for tau. An extracted
sg13g2_dfrbp_1 run under the grid takes about 2 s.

Detector at equal supplies
--------------------------

``detector_equal`` (``benches/detector_equal.py``) runs odds_detector_8 with
VDDT tied to the corner's VDD, where calibrate must read 1 and detect 0.
signoff runs it once per corner on the extracted detector. The samplers'
storage nets are found under the flat names of the extracted netlist
(xcalibrate_s1) or through the hierarchy of a schematic netlist
(xcalibrate.s1), and the bench stops if it finds neither. The assembler
labels these nets and the two line ends in the block's top cell, because
under a planted layout fault the extraction no longer matches the schematic
and only labelled nets keep their names.

CLK runs at 400 MHz with the ramp of the cell benches, and CAL and DET each
carry 5 fF. The clock has four rising edges. Both outputs are read at the
last sampling point, which we take as the 50 % crossing of the fourth rising
edge at the block's CLK pin. The lines take 340 ps (experimental) to 430 ps
(control) at tt to bring that edge to the samplers, so at that instant each
output still holds what the third edge captured, and the first edge never
counts.

Neither sampler has a reset, so the deck runs twice. An ``.ic`` on the slave
latch of both samplers (s1, s2 and the keeper node sf) starts them storing Q
low, the power-up state that our Liberty and Verilog assume, and then storing
Q high. The bench prints the worse level of each output over the two runs.
The lag is taken from the run that starts with Q low, and the bench fails if
the two runs' lags differ by more than 1 ps.

==================  =========================================================
Figure              Meaning
==================  =========================================================
calibrate_level     V(CAL) / VDD at the last sampling point, lower of the
                    two runs
detect_level        V(DET) / VDD at the last sampling point, higher of the
                    two runs
lag_ps              test_end's last rising 50 % crossing minus control_end's
load_ff             load on CAL and on DET
runs                transients run
core_minutes        processor time of the ngspice runs
==================  =========================================================

A failed simulation, or a measurement that is missing or reads as no number,
makes the bench exit with 1 and print no figure. The one exception is a line
whose last edge never reaches its sampler, as with the VDDT strap cut. The
detector has then failed, not the bench, so the levels are printed and judged,
and lag_ps is left out with a message. DET rests within some tens of uV of
VSS, on either side, so detect_level may print as a small negative number,
which ``as_printed`` in ``signoff/odds.toml`` allows.

``signoff run --only spec,faults`` on the working tree of issue 14 printed:

==================  ==========  ==========
Figure              tt          ss
==================  ==========  ==========
calibrate_level     1           1
detect_level        4.533e-08   2.246e-06
lag_ps              -85.28      -138.68
runs                2           2
core_minutes        0.485       0.432
==================  ==========  ==========

Before the layout existed, a stand-in made of the extracted slices under the
schematic's top level gave the same levels and a lag of -85.37 ps (tt) and
-138.89 ps (ss), so the block's own wiring moves the lag by 0.2 ps at most.

Both planted detector faults were run through the bench at tt and ss by
signoff's faults check and by ``signoff sim`` on a patched copy:

======================  ===============================  ===============================
Fault                   tt                               ss
======================  ===============================  ===============================
short_experimental      calibrate 4.7e-08, detect 1,     calibrate 7.4e-06, detect 1,
                        lag +2.56 ps                     lag +4.17 ps
vddt_strap_cut          calibrate 3.7e-08, detect 1,     calibrate 1.0e-05, detect 1,
                        no lag (test_end never rises)    no lag (test_end never rises)
======================  ===============================  ===============================

With equal lines the two edges meet within a few ps, inside the window in
which odds_sample_1 takes a late D. Each sampler then simply keeps what it
stored: the run that starts with Q low reads 0 on both outputs and the run
that starts with Q high reads 1 on both. So short_experimental fails
calibrate_equal as well as detect_equal, at both corners. The Release 2
review's stand-in, started from one state only, saw calibrate keep reading 1.

Hand calculation of the lag
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both lines are the same chain up to the control line's two extra stages, so
the experimental edge arrives about two stage delays early. We estimate the
lag from our tt Liberty as a timing tool would, without wires. Every stage is
read at its own load and at the slew that the stage before it puts out, and
both first stages at the clock's slew of 96.6 ps. A stage inside a line
drives the next stage's A. Each last stage drives one sampler's CLK and the
other sampler's D, so the Liberty gives both last stages the same load. The
rising input capacitances are 3.24 fF for odds_delay_1's A, 3.27 fF for
odds_tdelay_1's A, and 3.21 fF and 6.51 fF for odds_sample_1's CLK and D,
which adds up to 9.72 fF on each last stage. From the third stage on, the slew
settles at 22.7 ps on the control line and 22.9 ps on the experimental line.
The second stage of each line sees 24.3 or 24.5 ps and is 0.6 ps slower than
the settled ones.

=======================================  ============  =============
Rising delay (cell_rise)                 odds_delay_1  odds_tdelay_1
=======================================  ============  =============
first stage, clock's slew, next A        76.29 ps      76.69 ps
inside the line, settled slew, next A    47.91 ps      48.31 ps
last stage, settled slew, 9.72 fF        66.30 ps      66.62 ps
whole line, 8 and 6 stages               430.67 ps     337.18 ps
=======================================  ============  =============

The lag is 337.18 - 430.67 = -93.49 ps. It is made up of minus two in-line
delays of odds_delay_1 (95.82 ps), 0.32 ps between the two last stages, and
2.01 ps because each of the five earlier odds_tdelay_1 stages is about 0.4 ps
slower than odds_delay_1. The same calculation on our ss Liberty gives
-150.69 ps. The function ``hand_lag`` of the bench does this calculation.

The bench reads 9.6 % less negative than the hand figure at tt (8.7 % at ss).
Most of the gap comes from the D pin, whose Liberty capacitance fits a sampler
with its master latch open. test_end's edge reaches calibrate while its CLK is
still low, but control_end's edge reaches detect some 85 ps after detect was
clocked, when its master is closed and D draws less. In a one-off tt run on
the extracted cells, an odds_delay_1 driving one sampler's CLK and another's D
took 68.1 ps with the second sampler's CLK low and 56.5 ps with it high. The
control line's last stage is therefore faster than the table says, and the
lag less negative.

``tests/test_detector_equal.py`` runs the bench's simulation on the extracted
detector at tt and holds the hand figure to lag_ps within 15 %. Twice or half
the hand figure (-187.0 or -46.7 ps) falls outside that. The fall tables do
not, because at the in-line load odds_delay_1 falls only 2 % slower than it
rises. They give -95.53 ps, 12.0 % from the bench, so a swapped edge is not
caught, and that test is marked as an expected failure.

Detector sweep
--------------

``detector_sweep`` (``benches/detector_sweep.py``) finds the trips of
odds_detector_8: VDDT falls from VDD to 0.8 of VDD, and each output's first
change from its level at equal supplies is its trip. signoff runs it once per
corner. The bench sweeps the extracted detector that signoff hands it and
then the schematic, which it joins from ``cells/odds_detector_8.spice`` and
the schematics of the five slices. The search itself lives in
``odds/trips.py``.

Every point is one transient at a fixed VDDT. CLK runs at 400 MHz with four
rising edges, as in ``detector_equal``, and CAL and DET carry 5 fF each. The
capture of the first edge is discarded. Those of the second and third edges
are read at the 50 % point of the next rising edge, and an output counts as
changed when either read is on the other side of VDD/2 from its level at
equal supplies. Both samplers start from an ``.ic`` that stores their levels
at equal supplies, which is where a falling VDDT finds them (see the
hysteresis below).

The search runs in two steps:

1. A descending scan from VDD to 0.8 of VDD in equal steps of at most 20 mV
   (13 points at tt, 12 at ss). At VDDT = VDD both outputs must read their
   equal-supply levels. The scan stops once both have changed. An output
   that never changes in the range fails the bench with its own message,
   and no ratio is printed.
2. Bisection inside each output's first changed bracket until it is 1 mV
   wide. The trip is the changed end, the highest VDDT at which that output
   was seen changed. A point asked for twice is simulated once.

A change that reverts before 0.8 of VDD is still seen as long as it holds at
one point of the scan. A window narrower than the step that falls between two
points is not. The finder's tests in ``tests/test_trips.py`` cover both kinds
of window, a change at the first point below VDD, an output that never
changes and brackets given in either order.

The points run at ``reltol=1e-5``. Against the bench's usual ``1e-6``, one
point at equal supplies put the lag between the lines 0.3 ps off at two
thirds of the cost, and ``1e-4`` put it 1.6 ps off.

Hysteresis of the samplers
~~~~~~~~~~~~~~~~~~~~~~~~~~

Near a trip the sampler's D swings only to VDDT, and its master node charges
slowly through the transmission gate against the Miller capacitance to m2 and
mf. When CLK rises, the master has not resolved yet, and the slave opening
onto it pulls m2 toward the level that the slave holds. So a sampler near its
trip keeps whatever it stored. In the stand-in described below at VDDT =
1.12 V (tt), with the offsets taken at the two stages' inputs, calibrate
changed once the test edge was less than 10 to 20 ps ahead of the control
edge when it started at its equal-supply level. Started changed, it stayed
changed with the test edge up to 50 ps ahead. A first version of the bench
started both samplers changed, and in a one-off tt run of that version the
extracted outputs stayed changed up to 1.1175 V (calibrate) and 1.1062 V
(detect). That is about where a detector that has tripped clears again as
VDDT rises, some 38 mV and 22 mV above the trips below. The trips that the
bench reports are those of a falling VDDT.

Hand estimate
~~~~~~~~~~~~~

The estimate works from single stages and the samplers' offsets in place, and
the bench runs it on the extracted slices at each corner:

- One deck holds a chain of four odds_delay_1 on VDD and, for every VDDT of
  the scan, a chain of four odds_tdelay_1. One clock edge drives all chains.
  The first stage of each chain gives the delay of a first stage from the
  clock, the third gives the delay inside a line (driven by a stage of its
  own kind and loaded by the next one), and the second gives the in-line
  slew. Delays run from 50 % to 50 % of each net's own swing, so VDDT / 2 on
  the experimental line.
- The two-stage stand-in has one odds_delay_1 and one odds_tdelay_1, each
  driven by a ramp with its line's in-line slew and swing. The first drives
  calibrate's CLK and detect's D, the second detect's CLK and calibrate's D,
  as in the block. Both samplers start at their equal-supply levels. At each
  VDDT of the scan, the offset of the test ramp behind the control ramp at
  which each output changes is bisected to 1 ps, and each search starts
  around the offset extrapolated from the two VDDT above.

With d and d_T the in-line delays and d_1 and d_T1 the first-stage delays,
the test edge reaches the input of the last test stage after the control
edge reaches the last control stage by

    lag = d_T1 + (N - 4) d_T - d_1 - (N - 2) d

The lag is negative at equal supplies (-96.9 ps at tt for N = 8, the test
edge ahead) and grows as VDDT falls. An output changes where the lag reaches
its sampler's offset.
Between the points of the scan the difference is taken as straight. The bench
predicts both trips for N = 6, 8, 12 and 16 from the same tables and compares
N = 8 with the extracted trips. The rows ``trip_hand_estimate`` (every trip
within 10 mV) and ``trip_hand_order`` (the same output first) in
``signoff/odds.toml`` hold the comparison at every corner. The tables are
written to ``hand_estimate.txt`` in the bench's run folder.

==========================  ===================================================
Figure                      Meaning
==========================  ===================================================
calibrate_trip_ratio        VDDT / VDD at calibrate's first change, extracted
detect_trip_ratio           the same for detect
\*_trip_ratio_schematic     the same two on the schematic
trip_shift_mv               the larger of the two extracted minus schematic
                            trip voltages, by size
calibrate_shift_mv,         each of the two, with its sign
detect_shift_mv
detect_first                1 when detect changes at a higher VDDT than
                            calibrate, extracted
hand_error_mv               larger difference between the estimate and the
                            extracted trips, at the bench's N
hand_order_agrees           1 when the estimate changes the same output first
hand_agrees                 1 when both of the above hold
\*_hand_ratio_nN            the estimate's trips for N = 6, 8, 12 and 16
calibrate_offset_ps,        the stand-in's offsets at VDDT = VDD
detect_offset_ps
equal_lag_ps                the lag at equal supplies, at the bench's N
points_extracted,           transients of each sweep
points_schematic
``core_minutes_*``           processor time of each part, and of all
==========================  ===================================================

``signoff run`` in the CI run of 4bb1571 (8 cores) printed, besides the
trips and estimates that the detector document lists:

==========================  ==========  ==========
Figure                      tt          ss
==========================  ==========  ==========
trip_shift_mv               26.9        22.1
calibrate_shift_mv          26.9        22.1
detect_shift_mv             -12.5       -9.8
hand_error_mv               1.2         1.0
hand_order_agrees           1           1
calibrate_offset_ps         16.6        27.2
detect_offset_ps            10.9        17.2
equal_lag_ps                -96.9       -156.1
points_extracted            18          17
points_schematic            19          18
core_minutes_extracted      1.193       1.037
core_minutes_schematic      1.358       1.177
core_minutes_estimate       1.541       1.377
core_minutes                4.094       3.591
==========================  ==========  ==========

trip_shift misses its stretch bound of 25 mV at tt. The estimate, which has
the slices' parasitics but not the block's wiring, agrees with the extracted
detector to about a millivolt, so the shift from the schematic comes from
inside the slices. Calibrate moves the most because its master resolves
slowly near the trip, as described under the hysteresis above.

A failed simulation, a missing or garbled measurement, an output that never
changes and a stand-in whose sampler does not change within 600 ps either way
all make the bench exit with 1 and print no figure. An estimate for N other
than 8 that has no trip in the range is reported on stderr.

Other line lengths
~~~~~~~~~~~~~~~~~~

signoff runs the bench on odds_detector_8, and that is its N. The same code
sweeps a detector of any even N from 4 to 24 when it is given
``--stages N``, with ``--schematic`` naming that detector's schematic, since
``cells/`` holds only the signed-off one. The slices' schematics still come
from ``cells/``. With ``--sweep-only`` the bench leaves out the hand
estimate and prints the sweeps' figures alone. The estimate predicts every
length from one set of tables, so the trip study (document "Trip voltage
against line length") runs it once per corner, in the bench's usual run on
odds_detector_8. An odd or out-of-range N makes the bench exit with 1 before
it simulates anything.

Detector points under mismatch
------------------------------

``detector_points`` (``benches/detector_points.py``) checks odds_detector_8
under transistor mismatch. A sweep of every sample would cost about 32
core-minutes, so each sample runs one deck at two fixed points instead. VDDT
is held at 0.97 of VDD, where neither output may change, and then at 0.8 of
VDD, where both must have changed. Both points lie well away from the nominal
trips at tt (0.904 and 0.899 of VDD, see "Detector sweep"), so a sample that
fails at either point shows a large shift of a trip.

The deck uses the harness of ``detector_equal`` and the reading of the sweep.
CLK runs at 400 MHz, CAL and DET carry 5 fF each, and both samplers start from
an ``.ic`` that stores their equal-supply levels. Each point holds three
rising edges. The first capture at each point is discarded, and the other two
are read at the 50 % point of the next rising edge. VDDT falls 1 ns after the
last rising edge at 0.97, when that edge's capture has settled and before the
falling clock edge enters the lines, so no edge is in flight while the supply
moves. At tt (VDD = 1.2 V) the timeline is:

========================  ==================================================
Time                      Event
========================  ==================================================
0.5, 3.0, 5.5 ns          rising edges at VDDT = 1.164 V (0.97 of VDD)
5.5, 8.0 ns               reads of the captures of the edges at 3.0 and
                          5.5 ns
6.475 to 6.525 ns         VDDT ramps to 0.96 V (0.8 of VDD)
8.0, 10.5, 13.0 ns        rising edges at 0.96 V, the first one's capture
                          discarded
13.0, 15.5 ns             reads of the captures of the edges at 10.5 and
                          13.0 ns
========================  ==================================================

An output counts as changed at a read when it is on the other side of VDD/2
from its equal-supply level. The deck runs at the sweep's ``reltol=1e-5``.
signoff runs the bench once per sample at tt, with samples = 30 in the rows
below. It carries mismatch in the header that it hands the bench, which
selects the kit's ``mos_tt_mismatch`` library and sets ``.option seed=N``
with N the sample number. The run folder's own ``.spiceinit`` sets no seed,
and ngspice reads no other ``.spiceinit``, so the header's seed is the one
that counts. Samples 1 to 3 of the 30-sample run below printed the same lags
when run again with ``--samples 3``, and the samples differ from each
other and from the nominal deck.

==================  =========================================================
Figure              Meaning
==================  =========================================================
holds_at_097        1 when neither output changed at either read at 0.97 of
                    VDD
flips_by_080        1 when both outputs had changed at both reads at 0.8 of
                    VDD
lag_097_ps          test_end's rising VDD/2 crossing minus control_end's, on
                    the last rising edge at 0.97 of VDD
lag_080_ps          the same on the last rising edge at 0.8 of VDD
runs                transients run
core_minutes        processor time of the ngspice run
==================  =========================================================

The stretch rows points_hold and points_flip in ``signoff/odds.toml`` read
holds_at_097 and flips_by_080 with ``statistic = "mean"``, so each prints the
share of samples that met it and never gates. A failed simulation, or a
measurement that is missing or reads as no number, makes the bench exit with
1 and print no figure.

Results
~~~~~~~

``signoff sim signoff/odds.toml detector_points --samples 30 -j 4`` on commit
38b801e gave the figures below at tt, on the extracted detector. The nominal
column is ``signoff sim signoff/odds.toml detector_points --samples 0 --corner
tt`` on the same commit, which runs the deck once with the kit's ``mos_tt``
library. The means are those of the 30 printed values, and sigma is as
signoff printed it.

==========================  ============================  ================
Figure                      30 samples                    nominal
==========================  ============================  ================
holds_at_097                30 of 30                      1
flips_by_080                30 of 30                      1
lag_097_ps                  -71.45 to -57.66, mean        -66.55
                            -65.64, sigma 3.15
lag_080_ps                  127.3 to 149.4, mean 135.39,  133.80
                            sigma 5.94
core_minutes                0.134 to 0.225 a sample,      0.192
                            5.51 in all
==========================  ============================  ================

Every sample held at 0.97 and flipped by 0.8, so no sample is listed as
failing. The test edge came closest to the control edge at 0.97 in sample 29
(seed 29, -57.66 ps), 8.9 ps later than nominal, and lagged least at 0.8 in
sample 11 (127.3 ps).

The 30 samples took 5.51 core-minutes as the bench printed them, against the
plan's estimate of about 4. They ran four at a time on 8 cores shared with
other runs, and a single sample cost between 0.134 and 0.225 of them as the
load changed. The whole command, signoff included, used 5.69 processor
minutes. ``signoff run signoff/odds.toml --only spec -j 4`` on commit 31f7bf4
printed the same four figures for every sample, and there the 30 samples took
4.36 core-minutes (0.112 to 0.197 each). All benches of that run together
printed 23.5 core-minutes.

Comparison with the sweep
~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/test_detector_points.py`` runs the nominal deck at tt on the extracted
detector and must read 1 for both figures. It then runs two points of
``detector_sweep``'s own deck, VDDT held at 0.97 and at 0.8 of VDD from the
start, with the lag measured on its last complete rising edge and on the
falling edge before it. The sweep must read both outputs unchanged at 0.97
and changed at 0.8, and the trips recorded from the sweep's CI run must lie
between the two points. The lags must agree within 0.3 ps. In one run of the
test's decks from Python on commit 38b801e they were -66.55 ps against
-66.55 ps at 0.97 and 133.80 ps against 133.70 ps at 0.8. The falling edge's
lag was 1.1 ps (0.97) and 0.5 ps (0.8) away from the rising one. The test
checks that the falling edge's lag, the lag with its sign swapped and twice
the lag all fall outside the tolerance.
