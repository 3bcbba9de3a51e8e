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

==========================  =========  =========  ==========  ==========
Figure                      schematic, extracted, schematic,  extracted,
                            tt         tt         ss          ss
==========================  =========  =========  ==========  ==========
tau                         63.9 ps    83.9 ps    122.1 ps    164.6 ps
metastable offset           -14.8 ps   -0.4 ps    -26.7 ps    -3.8 ps
worst point off the line    1.2 ps     1.3 ps     2.2 ps      2.5 ps
==========================  =========  =========  ==========  ==========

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
