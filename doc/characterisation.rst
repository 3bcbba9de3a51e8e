Characterisation
================

The Liberty files in ``lib/`` are written by our characteriser,
``odds/characterise.py``, from ngspice runs on the netlist that
``signoff extract`` draws out of each layout. We simulate that very netlist
because signoff's arcs check simulates it again, and a different extraction
can move a delay by more than the 5 % the check allows. ``make`` runs it as::

    signoff extract signoff/odds.toml odds_delay_1 odds_endtap
    python -m odds.characterise --netlists build/extracted --lef build/lef --out build/lib odds_delay_1 odds_endtap

and copies ``build/lib`` into ``lib/``. ``make check`` runs it again into
``build/lib`` only, and signoff's rebuilt check compares the two.

Corners and grids
-----------------

The corners are read from the specification, ``signoff/odds.limits.toml``:
tt at 1.20 V and 25 C with the kit's ``mos_tt`` models, ss at 1.08 V and
125 C with ``mos_ss``. The library names follow the kit's, so tt becomes
``odds_tt_1p20V_25C``.

Index grids and thresholds are the kit's own (``TIMING_DELAY_7x7ds1``):
seven input slews from 18.6 ps to 2.507 ns, seven loads from 1 fF to 300 fF,
delays at 50 % and slews from 20 % to 80 %. Our tables and those of
sg13g2_stdcell can therefore be compared point by point, and the datasheets do
so for the kit's nearest cell. Constraint tables use the kit's
``CONSTRAINT_4x4`` index (18.6 ps, 516 ps, 1.263 ns and 2.507 ns, the
constrained pin's slew first and the clock's second), and pulse widths its
``mpw_CONSTRAINT_4x4`` index over the clock's slew.

The runs
--------

Each grid point is simulated on its own, with its own input edge and load. The input is a
straight ramp whose 20 % to 80 % time is the index slew, so the whole ramp
lasts the slew divided by 0.6. It rises first and falls one window later. A
window is the ramp, 1 ns, and 40 ns per pF of load, which leaves about seven
output time constants at the largest load for the output and the supply
current to settle. The load is an ideal capacitor on the output. Each point
measures:

============================  ==================================================
Figure                        Measured as
============================  ==================================================
cell_rise, cell_fall          input at 50 % to output at 50 %
``*_transition``              output from 20 % to 80 %
rise_power, fall_power        charge from VDD over the window times VDD, less the
                              VDD leakage over the window, and less the load's
                              C V^2 when the output rises
pin capacitance               charge into the input over its rising and its
                              falling window, divided by VDD
============================  ==================================================

For leakage, every input state gets an operating point of its own, which prints the static
power drawn from every source, the input drivers included, because gate
leakage is fed by the driver and not by VDD. Each state goes into Liberty with
its ``when``, and the cell's figure is their mean. The capacitance of a pin is
the mean over its grid, rise and fall given apart.

The test-supply stage odds_tdelay_1 has its PMOS sources on VDDT. Every deck
drives VDDT from a source of its own at the corner's VDD, the energy counts the
charge of both VDD and VDDT, and leakage adds up all sources. Its Liberty cell
has a third ``pg_pin`` (VDDT, ``primary_power``), and the library header maps
VDDT to the corner's voltage. A and Y both name VDDT as their
``related_power_pin``, as the kit's IO cells relate each pin to the supply of
the stage that it drives or is driven by. signoff's configuration sets
``bias = {VDDT = "vdd"}`` on the cell.

Batched runs
------------

The characteriser runs the whole 7 by 7 grid of an arc in one ngspice
process. The deck holds the cell, one input source and one load, and a
``.control`` loop walks through the points. For each point it sets the input's
ramp (``alter @vin[pwl]``) and the load (``alter @cload[capacitance]``),
reruns ``tran``, measures with ``meas`` under names that carry the point
(``p23_cell_rise`` for slew 2 and load 3) and frees the run's vectors with
``destroy all``. Leakage is done the same way, with one process that sets each
input state in turn and runs ``op``. A cell with no signal pin (odds_endtap,
odds_fill_1) gets its area only and runs no ngspice at all. If the measurement
of any one point is missing, failed or no number, the whole run is refused.

The one-point deck, ``transient_deck``, is kept as the reference. It runs
with a 1 ps maximum step, which spends most of its steps on the settled tail
of each window. The batched loop runs with a 10 ps maximum step and
``reltol=1e-6`` (``GRID_MAX_STEP_PS`` and ``GRID_OPTIONS`` in
``odds/characterise.py``).

We tried two ways of batching on the A to Y arc of odds_delay_1 at tt: the
``.control`` loop, and one deck that holds every point as an instance of its
own with its own input, load and supplies. In the deck of instances every
input rises at the same time and falls one longest window later, so that the
busy stretches of all points coincide. The run below was made on the tree of
4ab7f51 with ``python -m tools.batch_methods --max-step 10`` and four workers.
Each difference is the largest over all 49 points against the one-point decks.
For delays and slews it is the point that comes closest to its allowance of
1 % or 1 ps.

=================================  =====  ======  ====================  =======  ===========
Run                                Runs   CPU s   Delay or slew         Energy   Capacitance
=================================  =====  ======  ====================  =======  ===========
one-point decks                    49     70.4    (the reference)
loop, 1 ps step                    1      45.9    0                     0.042 %  0.128 %
instances, 1 ps step               1      104.0   0.025 ps (0.054 %)    0.048 %  0.125 %
loop, 10 ps, ``reltol=1e-6``       1      6.6     0.47 ps (1.44 %)      0.254 %  0.327 %
instances, 10 ps, ``reltol=1e-6``  1      15.6    0.28 ps (0.44 %)      0.192 %  0.103 %
loop, 10 ps                        1      5.3     1.95 ps (12.5 %)      2.52 %   2.86 %
instances, 10 ps                   1      11.5    2.02 ps (13.0 %)      2.69 %   3.04 %
=================================  =====  ======  ====================  =======  ===========

With the one-point deck's own step, the loop gives the same figures and only
saves the loading of the kit's models. The deck of instances solves all 49
cells at every step of the union of their steps, which costs more than the
one-point decks together, even with the edges aligned. A 10 ps step with the
default ``reltol`` moves the fast slews by 2 ps and the energies by over 2 %.
With ``reltol=1e-6`` the loop stays within the allowance at about a tenth of
the one-point decks' time and under half the time of the instances. We
therefore use the loop.

Before the rebuilt Liberty replaced the committed one, the two were compared.
The committed files were written by the one-point decks (a rerun of them on
998f04a matched them in every figure). ``python -m odds.liberty compare OLD
NEW --cell odds_delay_1 ...`` reads both files and prints, for each cell and
kind of figure, the largest relative and absolute difference and where each
lies, and exits 1 if any kind lies beyond 1 % or 1 ps. Taken against ``lib/``
as of cf4d075, the Liberty that the build of cf4d075 wrote for the five
Release 1 cells at tt and ss gave:

==============  ==========================================================
Kind            Largest difference, tt and ss
==============  ==========================================================
slew            0.51 ps (odds_delay_1, fall_transition at ss, 0.6408 ns
                and 1 fF); 1.9 % relative (odds_delay_1, rise_transition
                at tt, 0.3294 ns and 1 fF); flip-flops 0.016 %
delay           0.064 % relative, 0.13 ps absolute
energy          0.28 % (odds_tdelay_1); flip-flops 0.028 %
capacitance     0.062 %
leakage         0.001 pW, the last digit written
setup, hold     none
recovery,       none
removal
pulse width     none
==============  ==========================================================

Every slew that moved by more than 1 % moved by less than 1 ps, so no figure
lies outside its allowance, and the command exited 0 for both corners.

Cost report
~~~~~~~~~~~

Every ngspice run is charged to the cell and corner of its job.
``ngspice.run`` reaps its process with ``os.wait4``, so the CPU time counted
belongs to that process alone even while other workers run. The characteriser
prints a line per cell and corner with the number of processes, the
simulated cycles and the core-minutes, and writes the same figures to
``cost.csv`` next to the Liberty. A grid point counts as one cycle (a rise and
a fall of the input), and an operating point counts as none.
Each line also splits into the kinds of run (grid, leakage, setup, pulse,
recovery, clear).

Before and after batching, the characteriser ran on the same extracted
netlists, one run after the other on one 8-core machine with nothing else
running and eight workers: the tree of 998f04a (one deck per grid point and
per leakage state, with the cost report added) and that of cf4d075, each as
``python -m odds.characterise --netlists build/extracted --lef build/lef
--out build/lib_after --work build/char_after --jobs 8 odds_delay_1
odds_tdelay_1 odds_sample_1 odds_tff_1 odds_endtap odds_fill_1
odds_detector_8`` (``lib_before`` and ``char_before`` for the first).
odds_dffn_1 has no bench before, so its figures are from the whole build of
cf4d075, which ran all eight cells at once.

========================  ======  ================  ===============  ===================  ==================
Cell                      Corner  Processes before  Processes after  Core-minutes before  Core-minutes after
========================  ======  ================  ===============  ===================  ==================
odds_delay_1              tt      51                2                1.41                 0.11
odds_delay_1              ss      51                2                1.42                 0.11
odds_tdelay_1             tt      51                2                1.48                 0.11
odds_tdelay_1             ss      51                2                1.27                 0.10
odds_sample_1             tt      138               89               8.19                 7.84
odds_sample_1             ss      138               89               6.50                 5.89
odds_tff_1                tt      200               153              8.20                 7.31
odds_tff_1                ss      200               153              6.00                 6.13
odds_detector_8           tt      13                5                1.47                 1.23
odds_detector_8           ss      13                5                1.01                 0.92
odds_endtap, odds_fill_1  tt, ss  1 each            0                0.004 or less        0
odds_dffn_1               tt                        233                                   13.75
odds_dffn_1               ss                        233                                   12.13
========================  ======  ================  ===============  ===================  ==================

The seven cells took 36.94 core-minutes and 283 s before, and 29.73
core-minutes and 229 s after. The combinational cells now cost a fourteenth
of what they did. The flip-flops save only the loading of the models, since
their transients are as long as before, and the grid of a flip-flop spends
between a sixth and a third of its cell's time. Their constraint searches already ran every
offset of a round in one transient and are left as they were, for the reasons
given under the sampler and the T flip-flop below. The simulated cycles are
counted by stored clock edges. For all eight cells the build of cf4d075
printed 56.72 core-minutes, and the clean-clone CI runs of 0ca7217 and
36ba2b9 printed 37.23 and 49.08 on the same machine with the same eight
workers, which shows how far one machine wanders from run to run. Row DR8 of
the design review holds the CI runs against the plan's budget of 45, and
``signoff/pending`` holds the miss as ``plan:budget:characterisation``.

``tests/test_batch.py`` reads ``build/lib/cost.csv`` of the build that pytest
runs after and fixes the count for the combinational cells: one process per
arc and corner and one for leakage per corner, and none for a cell without
signals. A change that falls back to one deck per point fails it.

Flip-flops
----------

odds_sample_1 is characterised like the kit's sg13g2_dfrbp_1: an ``ff (IQ,IQN)``
group clocked on CLK with next state D, Q and QN as ``rising_edge`` arcs from
CLK on the 7 by 7 grid, ``setup_rising`` and ``hold_rising`` on D as 4 by 4
tables, and ``min_pulse_width`` of CLK high (``rise_constraint``) and low
(``fall_constraint``). The benches are in ``odds/sequential.py`` and the search
for a limit in ``odds/constraint.py``.

Clock to output
~~~~~~~~~~~~~~~

A grid point loads Q and QN alike and runs through twelve events, each in a
slot of its own. The seven points of one slew share one ngspice process, in
the loop that the combinational cells use: it sets the loads and the sources
of each point and reruns the transient (``Bench.grid_row_deck``). The run
keeps the grid's own options and step, so it saves only the loading of the
kit's models, and ``tests/test_batched.py`` holds a grid point of
odds_dffn_1, run in a deck of its own, to the row's delays, slews and energies
within 1 % or 1 ps. A slot in which the outputs switch lasts the window
of the combinational decks, the others the ramp and 1 ns. D uses the slew of
CLK, so the same decks give the data pin's energy against its own slew.

====  ===============================  ==========================================
Slot  Event                            Gives
====  ===============================  ==========================================
0, 1  CLK rises and falls with D = 0   a known state
2     D rises, CLK low                 D energy and charge, when ``!CLK``
3     CLK rises                        Q rise and QN fall delay and slew, energy
4     D falls, CLK high                D energy and charge, when ``CLK``
5     CLK falls                        CLK energy with the master taking new D
6     CLK rises                        Q fall and QN rise delay and slew, energy
7     D rises, CLK high                D energy and charge, when ``CLK``
8     CLK falls                        as slot 5
9     D falls, CLK low                 D energy and charge, when ``!CLK``
10    CLK rises with D equal to Q      CLK energy alone, rising
11    CLK falls with D equal to Q      CLK energy alone, falling
====  ===============================  ==========================================

Both outputs switch on a capturing edge, so each carries half of its energy
(less leakage, and less the C V^2 of the output that rises). The clock's own
energy goes on CLK with ``when`` D equals Q. With D unlike Q a falling clock
also lets the changed D into the master, and that energy goes in a second CLK
group, whose rising table is zero because such a rising clock always switches
the outputs. The capacitance of CLK and D is the mean over every edge of the
grid.

These decks run with ``reltol=1e-6``, a 200 ps maximum step and
``method=gear``, in about a fifteenth of the time of a 1 ps maximum step.
Against such runs the tight reltol kept the output slew at 1 fF within 0.2 ps,
where ``reltol=1e-4`` was 20 ps off.

Energies against a finer run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Up to Release 1 the sampler's grid used the trapezoidal rule, while the
T flip-flop's had moved to gear (see below). We ran the grid deck of the first
slew and load (18.6 ps, 1 fF) on the extracted netlist at tt three ways: as the
characteriser ran it with either method, and with gear and a 1 ps maximum
step as the reference. The options go in through
``Bench.grid_deck(slew, load, options, max_step_ps)``. Energies are in fJ,
with leakage taken off as in Liberty. Q carries half of a capturing edge's
energy and QN the other half, and a rising clock with D unlike Q is zero by
construction.

=============================  ============  ============  ==========
Figure                         trap, 200 ps  gear, 200 ps  gear, 1 ps
=============================  ============  ============  ==========
Q rise                         14.978        14.958        14.967
Q fall                         14.227        14.204        14.220
CLK rise, D equal to Q         9.069         8.941         8.942
CLK fall, D equal to Q         15.142        14.846        14.877
CLK fall, D unlike Q           25.777        25.758        25.773
D rise, CLK low                3.103         3.107         3.098
D fall, CLK low                19.309        19.310        19.310
D rise, CLK high               -1.871        -1.922        -1.934
D fall, CLK high               1.578         1.562         1.567
D rise plus fall, CLK high     -0.293        -0.359        -0.367
=============================  ============  ============  ==========

signoff's arcs check compares each pin's rise plus fall energy with its own
run and accepts a factor of 1.35. The smallest such sum is D's with the clock
high, where the trapezoidal rule came out a factor of 1.25 off the reference
at tt. The same runs at ss gave 1.26 (-0.376 against -0.297 fJ), and
every other figure at both corners, over all seven slews at the first load and
at two more points, stayed within 0.27 fJ. That is inside the factor the check
accepts, but it uses up most of it. A ``signoff run --only arcs`` on the
Release 1 Liberty read that sum at ss as -0.376 fJ against -0.292 fJ in its
own run, a factor of 1.29. With gear at the same step the sum is 1.02 (tt)
and 1.05 (ss) off the reference, every energy of those points stays within
0.07 fJ, and the runs took as long as with the trapezoidal rule (20.1 s against
19.1 s, summed over the nine tt decks). We therefore moved the sampler's
grid to gear as well, and both flip-flops now share ``GRID_OPTIONS`` in
``odds/sequential.py``. Delays, slews and capacitances at those points were
within 2.1 % of the 1 ps runs with the trapezoidal rule and within 1.4 % with
gear.

``test_sampler_energies_against_fine_run`` in ``tests/test_characterise.py``
repeats the gear pair at that point. Every energy must agree within 0.05 fJ,
and each pin's rise plus fall within a factor of 1.1. The trapezoidal rule
fails it, by 0.13 fJ on the clock's rising energy.

Leakage
~~~~~~~

A flip-flop holds its state in two latches, so an operating point alone may
settle in either. One transient walks through all eight states of CLK, D and
Q, holding each for 2 ns, and writes every net. A second deck then holds one
instance of the cell for every state, each with sources of its own, and one
operating point solves them all, with ``.nodeset`` on every net of each
instance taken from the end of its state's hold. The deck is refused if the Q
of any instance is not at the level of its state. Release 1 gave each state
an operating point of its own, and the comparison of the two Liberty files
below finds the same leakage in every state.
The ``when`` of a state names CLK, D, Q and QN, as the kit's does.

Setup, hold and pulse width
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Setup and hold are where clock-to-Q is pushed out by 10 % over its value far
from the edge, with 1 fF on each output and the offset taken between the 50 %
points of D and CLK. A test takes two clock cycles. The first restores the
level opposite to the tested one with D settled 1 ns before the clock, so a
test that failed leaves no trace in the next. The second moves D at the offset
before the clock (setup) or moves it back at the offset after the clock
(hold). One run steps the offset from test to test, and the four limits of a
pair of slews (setup and hold, D rising and falling) take turns in the same
runs.

``constraint.find_all`` does the search. A first run brackets each limit with
eight offsets from the safe end of its range, which also gives the reference
clock-to-Q, to the other end. Up to three further runs divide the bracket into
equal parts, with no more points than the rounds left need to reach 8 ps. The
result is the least offset that passed with every offset above it passing, so
a table entry is never more than 8 ps above the limit. signoff expects the
cell to be disturbed 30 % short of an entry, and never less than a tenth of
the fastest clock-to-Q short of it (13 ps at tt on this cell), so its short
test lands below the greatest offset that failed here.
The search stops with an error if the flip-flop fails even at the safe end,
never fails, or fails within the first step below the safe end, where the
reference itself would be pushed out. The ranges reach 0.6 of the mean ramp of
D and CLK beyond 0.3 ns below and 0.8 ns above zero, which left every limit
well inside on the schematic and on the first extracted netlist.

Each pair of slews is searched from a whole bracket. We tried fewer cycles by
starting each search from the limit of the neighbouring pair: offsets on a
lattice of 8 ps, a first run at the safe end and at 32 ps and 96 ps either
side of the neighbour's limit, then the same refinement. On made-up
flip-flops with the limits of the sampler's tables it ended where a whole
bracket ends and ran a third fewer tests. On the extracted cells it did not.
The characteriser of 759573f wrote the sampler's setup for D rising at the
fastest data slew and the slowest clock slew as -280 ps at tt, where Release 1
had -190.3 ps. The bracket had seen a failure less than 8 ps below
-190.3 ps. The search from the neighbour's limit of -192 ps passed at
-224 ps, never tried between, and went on down to a failure at -288 ps. A limit that skips a failing offset
is optimistic, so every pair is again searched from a whole bracket, and the
sampler's tables are back within 1 ps of Release 1.

The minimum pulse width is searched the same way with the width as the offset
and no push-out, so a width passes when Q takes the new level at all. A narrow
pulse is a triangle whose sides keep the ramp's slope, as signoff draws it.
The table holds the larger of the widths for storing a 0 and a 1.

The search module has no simulator in it, so the kit_compare bench can run it on
sg13g2_dfrbp_1::

    found = constraint.find_all(measure, {("setup", "rise"): (low, high)})
    found[("setup", "rise")].value    # ns; also .failing, .reference, .delay, .runs

``measure`` takes ``{key: [offset, ...]}``, runs once, and returns
``{key: [delay or None, ...]}``. ``constraint.find(measure, low, high)`` does
the same for one limit. ``sequential.Bench(...).measure(folder, stem,
data_slew, clock_slew, load)`` is such a callable for any rising-edge
flip-flop, with its ports named by ``clock``, ``data``, ``output`` and
``inverted``, and other inputs held by ``ties`` (``{"RESET_B": 1}``).

Constraint runs use ``reltol=1e-5``. At the edge of failure a hold limit moved
by 10 ps with ``reltol=1e-4`` and by under 1 ps at ``1e-5`` against a 5 ps
maximum step.

Power-up
~~~~~~~~

The flip-flop has no reset. signoff's logic check starts it with
``start = {s1 = "vdd"}``, which holds the slave's storage net high and so Q
low. Liberty takes that as state 0, and the Verilog model sets ``IQ`` to 0 in
an ``initial`` statement (the level is ``FlipFlop.power_up`` in
``odds/cells.py``).

Run time
~~~~~~~~

Both corners of odds_sample_1 took 8.9 core-minutes on the extracted netlist
of its first layout and 9.2 on the schematic, as user and system time from
``/usr/bin/time`` with four workers. Setup and hold take about 70 % of that,
the pulse widths 12 % and the clock-to-output grid 15 %.

T flip-flop
-----------

odds_tff_1 is the sampler's master-slave pair with two NAND gates on RN, one
in the master's forward path and one in the slave's keeper, and with QN fed
back as the master's data. Every rising clock toggles the outputs, and RN low
clears Q to 0 whichever latch is open. Its Liberty cell follows the kit's
sg13g2_dfrbp_1, with ``ToggleBench`` in ``odds/sequential.py`` as its bench:

==========================  ==================================================
Group                       Holds
==========================  ==================================================
``ff (IQ,IQN)``             ``next_state : "IQN"``, ``clocked_on : "CLK"``,
                            ``clear : "!RN"``
Q, QN from CLK              ``rising_edge``, 7 by 7 over the clock's slew
Q from RN                   ``clear``, ``positive_unate``, ``cell_fall`` and
                            ``fall_transition`` only
QN from RN                  ``preset``, ``negative_unate``, ``cell_rise`` and
                            ``rise_transition`` only
RN against CLK              ``recovery_rising`` and ``removal_rising``, 4 by 4,
                            RN's slew first and the clock's second
CLK, RN                     ``min_pulse_width``: CLK high and low, RN low
==========================  ==================================================

The catalog entry in ``odds/cells.py`` names the data pin as empty, the next
state as ``IQN`` and the clear as ``RN``. A flip-flop without a data pin must
toggle and must have a clear.

Clock to output and clear
~~~~~~~~~~~~~~~~~~~~~~~~~

One deck per grid point starts in reset with the clock low and runs through
eighteen events, each in a slot of its own, with windows as in the sampler's
decks. RN uses the clock's slew, so the clear tables and RN's energy share the
grid's index.

======  ===============================  ========================================
Slot    Event                            Gives
======  ===============================  ========================================
0       RN rises, CLK low                RN energy, when ``!CLK&!Q``
1       CLK rises                        Q rise and QN fall delay and slew, energy
2, 4    CLK falls                        CLK energy with the master taking QN
3       CLK rises                        Q fall and QN rise delay and slew, energy
5       CLK rises                        Q high with the clock high
6       RN falls, CLK high               clear with the clock high
7, 8    RN rises and falls, CLK high     RN energy, when ``CLK&!Q``
9       CLK falls in reset               CLK energy, when ``!RN``
10      RN rises, CLK low                as slot 0
11, 12  CLK rises and falls              Q high with the clock low; slot 12 as 2
13      RN falls, CLK low                clear with the clock low
14, 15  CLK rises and falls in reset     CLK energy, when ``!RN``
16, 17  RN rises and falls, CLK low      RN energy, when ``!CLK&!Q``
======  ===============================  ========================================

The clear is measured with the clock high (through the slave's open input gate)
and low (through its keeper), because signoff's arcs check expects a delay to
be that of the slowest side state. Each grid point takes the slower of the two
for each output, and that slot's slew with it. In the schematic run below the
clear with the clock low was the slower at all 49 points of both corners, for
both outputs.

Both outputs switch on a toggle and on a clear, so each carries half of the
energy, as in the sampler. A rising clock out of reset always toggles the
outputs, so CLK's ``rise_power`` when ``RN`` is zero, and so are Q's
``rise_power`` and QN's ``fall_power`` from RN. Where several slots give the
same figure, their mean goes into Liberty.

These decks use the sampler's options (``reltol=1e-6``, a 200 ps maximum step
and ``method=gear``). Gear came in here first. RN's energy with the clock high is a rise of about -3.8 fJ
and a fall of about +3.9 fJ at tt. With the trapezoidal rule their sum at the
first slew and load came out 0.55 fJ at tt and -0.89 fJ at ss, against 0.04 and
0.06 fJ from a 1 ps maximum step, and signoff's arcs check failed the ss figure.
With gear every figure of six grid points at tt and ss stayed within 0.07 fJ
and 1.4 % of the 1 ps runs (the trapezoidal rule: 0.55 fJ and 1.2 %). A grid
deck took a quarter longer, and the whole characterisation 2 % longer.

Recovery, removal and pulse widths
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A failed test can leave a toggling cell in either state, so every test starts
from a reset held for 1 ns with the clock low, and then toggles cleanly into the
state the test needs (``toggle_schedule``).

========================  =====================================================
Test                      Passes when
========================  =====================================================
recovery                  RN rises the offset before the clock, and Q rises with
                          at most 10 % push-out
removal                   RN rises the offset after the clock, and Q stays
                          within a tenth of the swing of 0 until it is judged
CLK high, CLK low         as in the sampler: Q takes the toggled level at all
RN low                    a low pulse of RN clears Q, with the clock held low
                          and with it held high
========================  =====================================================

Removal has no delay to push out, so it runs with ``pushout=None`` in runs of
its own, and recovery takes its own runs with the 10 % push-out. We tried
both in shared runs with a push-out for each key. The tests then take turns in
one transient, and in the characteriser's run of d0a5c4c five of the 64
limits of odds_tff_1 at tt and ss moved by a refinement step (up to 7 ps, a
removal of 2.5 ps became 8.8 ps) against Release 1's separate runs, past the
1 % or 1 ps that batching may move a figure. Sharing saved only the loading of the models, so the runs
stay apart. The watched
span of a removal test starts before either edge and ends after the clock has
fallen, 1.5 ns after the later of the two edges has ended. Both are sought over
the setup range, with RN in D's place. The RN pulse is sought up to its whole
ramp plus 0.6 ns, where the clock's range stops at half the ramp, because
sg13g2_dfrbp_1 states a reset pulse of 4.14 ns at the largest slew. RN's table
holds the larger of its two widths, and the clock's tables the larger of
storing a 0 and a 1.

Leakage
~~~~~~~

The leakage walk visits the six states that the reset allows (CLK, RN and Q,
with Q low while RN is low). Their ``when`` names CLK, RN, Q and QN.

Run time
~~~~~~~~

Both corners of odds_tff_1 took 6.96 core-minutes on its committed schematic,
as user and system time from ``/usr/bin/time`` with three workers (141 s
wall). The first run on its extracted netlist, together with the other four
cells, took 15.4 core-minutes for the whole library at both corners with eight
workers (117 s wall), where the other four cells alone had taken 8.6 with three
workers, so odds_tff_1 costs about 7 core-minutes on either netlist.

Falling-edge D flip-flop with reset
-----------------------------------

odds_dffn_1 is the divider's 90 degree stage. It stores D on the falling edge
of CLK and has the T flip-flop's active-low clear. Its catalog entry in
``odds/cells.py`` gives the data pin, the clear and ``edge="falling"``, and
``ResetBench`` in ``odds/sequential.py`` is its bench:

==========================  ==================================================
Group                       Holds
==========================  ==================================================
``ff (IQ,IQN)``             ``next_state : "D"``, ``clocked_on : "!CLK"``,
                            ``clear : "!RN"``
Q, QN from CLK              ``falling_edge``, 7 by 7 over the clock's slew
Q from RN, QN from RN       ``clear`` and ``preset``, as in the T flip-flop
D against CLK               ``setup_falling`` and ``hold_falling``, 4 by 4
RN against CLK              ``recovery_falling`` and ``removal_falling``, 4 by 4
CLK, RN                     ``min_pulse_width``: CLK high and low, RN low
==========================  ==================================================

Every bench of ours was written for a clock that stores on its rising edge.
Rather than write the schedules again, a bench with ``falling=True`` drives
the clock with each waveform turned upside down, so the schedules, the grid
and the searches all work in terms of the stored edge and the edge after it.
The turn is undone where a figure gets its name. A pulse that follows the
stored edge is a low pulse at a falling clock, so the schedule's high pulse
goes into CLK's ``fall_constraint``. The clock's energy and capacitance take
the edge of the pin, and a ``when`` names the clock at its level on the pin,
so the data pin's energy while the master is open is under ``RN&CLK``.

Setup, hold and the clock's pulses run the sampler's schedule with RN held
high. Recovery, removal and the reset's pulse run the T flip-flop's schedule
with D held high, because one stored edge then takes Q to 1 just as a toggle
out of reset does. Both held pins rise once before the first event.

The grid deck starts in reset, with the clock at its idle level, and runs
through 27 events:

======  ===============================  ========================================
Slot    Event                            Gives
======  ===============================  ========================================
0       RN rises, clock idle             RN energy, clock idle and Q low
1, 11   D rises, clock idle              D energy
2       stored edge, D high              Q rise and QN fall delay and slew, energy
3, 6    D falls and rises, clock stored  D energy while the master is closed
4, 7    idle edge with D unlike Q        CLK energy, the master taking D
5       stored edge, D low               Q fall and QN rise delay and slew, energy
8       D falls, clock idle              D energy
9, 10   stored and idle edge, D = Q = 0  CLK energy alone
12, 16  stored edge, D high              Q rises again, so that a clear follows
13      RN falls, clock stored           clear
14, 24  RN rises, clock stored           RN energy, clock stored and Q low
15      idle edge, D high and Q low      as slot 4
17      idle edge, D = Q = 1             CLK energy alone
18      RN falls, clock idle             clear
19, 23  stored edge in reset             CLK energy, when ``!RN``
20, 26  idle edge in reset               CLK energy, when ``!RN``
21      RN rises, clock idle             as slot 0
22, 25  RN falls with Q low              RN energy
======  ===============================  ========================================

As in the T flip-flop, the clear takes the slower of its two clock levels and
each output carries half of a switching edge's energy. The leakage walk visits
the twelve states of CLK, D, RN and Q that the reset allows.

Datasheet
~~~~~~~~~

The datasheet sets the cell beside sg13g2_dfrbp_1, the kit's nearest
flip-flop with a reset, which stores on the rising edge. Each of the kit's
figures stands beside ours for the edge that stores: our ``falling_edge`` arc
beside its ``rising_edge`` arc, ``setup_falling`` beside ``setup_rising``, and
so on (``kit_kind`` in ``odds/datasheet.py``). Pulse widths stand level for
level, CLK high beside CLK high.

Droop detector
--------------

odds_detector_8 goes into Release 3's block as a macro, so it needs a Liberty
and a Verilog model like any cell. We model it at equal supplies, where every
rising clock makes calibrate take 1 and detect take 0. A droop is what the
detector exists to show, but no timing tool can see VDDT, so the trips stay
with the benches (``detector_sweep``) and the model gives only the clock's
arcs, energy and leakage. ``DetectorBench`` in ``odds/sequential.py`` is its
bench, and its catalog entry in ``odds/cells.py`` names the next state as
``1``:

==========================  ==================================================
Group                       Holds
==========================  ==================================================
``ff (IQ,IQN)``             ``next_state : "1"``, ``clocked_on : "CLK"``
CAL                         ``function : "IQ"``; from CLK ``rising_edge``,
                            ``cell_rise`` and ``rise_transition`` only
DET                         ``function : "IQN"``; from CLK ``rising_edge``,
                            ``cell_fall`` and ``fall_transition`` only
CLK                         capacitance, and its own energy when
                            ``CAL&!DET`` and when ``!CAL&DET``
``pg_pin``                  VDD, VSS and VDDT, with VDDT at the corner's VDD
==========================  ==================================================

Neither sampler has a reset. We take as power-up state the one in which the
first clock switches both outputs: calibrate stores 0 and detect stores 1, so
CAL is low and DET high, which is Liberty's state 0 and the Verilog model's
``initial`` value. signoff's logic and arcs checks start the block there with
``start = {xcalibrate_s1 = "vdd", xdetect_s1 = "0"}`` in
``signoff/odds.toml``, and our decks with an ``.ic`` on the slave latch of
each sampler (s1, s2 and sf, as bench ``detector_equal`` sets them). After the
first edge each output can only stay where it is, so CAL has no falling arc
and DET no rising one. The Liberty writer takes an arc's edges from its
``Timing`` and refuses a table of the other edge, or a power table that does
not match the arc's edges.

A block sits at a known place with known loads, so the detector is
characterised on three slews by three loads (the kit's first, fourth and last
points: 18.6 ps, 329 ps and 2.507 ns, and 1 fF, 64.8 fF and 300 fF), with
templates of its own (``TIMING_DELAY_3x3ds1``, ``POWER_3x3ds1`` and
``passive_POWER_3x1ds1``). One deck per grid point runs four clock edges,
each slot 2.5 ns longer than its ramp (and 40 ns per pF longer where the
outputs switch), because the lines carry every edge for several hundred ps
after it reaches CLK.

======  ===================  ===============================================
Slot    Event                Gives
======  ===================  ===============================================
0       CLK rises            CAL rise and DET fall delay and slew, energy
1, 3    CLK falls            CLK energy, falling
2       CLK rises            CLK energy alone, rising, with CAL already high
======  ===================  ===============================================

Both outputs switch in slot 0, so each carries half of its energy, less the
load's CV\ :sup:`2` on CAL. A rising clock with CAL low always switches the
outputs, whose tables hold its energy, so CLK's ``rise_power`` when
``!CAL&DET`` is zero. A falling clock moves the same lines and opens the same
masters whatever the samplers store, so CLK's ``fall_power`` takes slots 1 and
3 in both states. The falling clock with CAL low happens only before the first
rising edge and is not simulated. The leakage walk holds the power-up state
with the clock low and then visits ``CLK&CAL&!DET`` and ``!CLK&CAL&!DET``. A
state with the clock high and CAL low cannot be reached from power-up, so it
has no leakage entry. Every figure counts VDDT's current with VDD's.

signoff's arcs check simulates the detector's delays, slews, CLK capacitance,
CLK energy and leakage again. It notes that it does not simulate CAL's and
DET's own energy, because no input sequence makes either output switch both
ways. ``tests/test_detector_model.py`` therefore holds the sum of CAL's
``rise_power`` and DET's ``fall_power`` at the first grid point (18.6 ps, 1 fF,
tt) to a deck of its own, within 3 %. That deck starts the detector at
power-up, gives it one rising clock, integrates both supplies over 4 ns with
ngspice's default integration, and takes off the leakage and CAL's
CV\ :sup:`2`. Run on the tree of a12e803, the deck gave 0.19491 pJ against
0.19495 pJ from the tables. CLK's own rising energy with CAL high, 0.15524 pJ,
and half or twice the sum all lie outside the 3 %.

The Verilog model takes its specify delays at the kit's second slew and load
(96.6 ps and 23.4 fF), the point of every other cell's specify block, by
interpolation in the 3 by 3 tables.

Run time
~~~~~~~~

Both corners of odds_detector_8 took 2.75 core-minutes of ngspice (18 grid
decks and two leakage walks), as the characteriser printed it when run on the
detector alone with four workers, on the code of 9243bde.

Run folders
-----------

The decks are dealt out to one folder per worker under ``build/char``, and
each worker takes the next deck or search when it is free, the searches
first, since they are the longest. There are as many workers as
``nproc`` gives, and every ngspice run uses a single thread. Each worker folder
gets its own ``.spiceinit`` that loads the kit's OSDI models by absolute paths
under ``$PDK_ROOT/ihp-sg13g2``. ngspice starts with ``HOME`` set to the
folder, and ``PDK`` is taken out of its environment. This matters here because
the kit's own ``.spiceinit`` builds its paths from ``$PDK``, which names
another kit on this machine, and because CI runs with an empty ``HOME``.

A measurement that ngspice reports as failed, a value that is missing or is
no number, any error line in a log and a non-zero exit all stop the run, and
no Liberty file is written. A delay or a capacitance of zero or less is
refused as well, and so is a waveform file with a short row or a value that is
no number, a search that finds no limit, and a test whose restoring cycle left
the output at the wrong level.

Checks of the characteriser
---------------------------

``tests/test_characterise.py`` holds our own checks: the log parsing on good
and broken logs, one grid point run with an empty ``HOME`` and ``PDK=nokit``,
and one delay of odds_delay_1 compared with a plain transient of two stages in
series, which is a deck of its own and not the characteriser's. For
odds_sample_1 it compares clock-to-Q at the largest slew and load, where rise
and fall differ by 10 %, with a hand-written transient to 2 %, and it searches
one setup limit and checks it with a hand-written transient, which must see at
most 10 % push-out 12 ps above the limit and more 12 ps below it. Both run on
the committed schematic. It also assembles a whole flip-flop cell from made-up
results, to show that every table lands in its place. For odds_tff_1 it
searches recovery and removal at one pair of slews and checks both with a
hand-written transient, 12 ps either side of each limit. It also assembles the
toggle cell from made-up results with the slower clear at a different clock
level for each output.
``tests/test_constraint.py`` tries the search on made-up flip-flops: limits
inside the range and just inside and outside either end, passes below a
failure, limits that share runs in both orders, and runs that return the wrong
number of results or values that are no delay. ``tests/test_sequential.py``
checks the stimulus (every edge at its offset, and for the toggle schedule the
level an ideal T flip-flop holds before and after each test), the reading of an
output, a held level and waveform files, the energy split and the choice of
the slower clear in both orders. The Liberty writer is tested in
``tests/test_liberty.py``.

The batched runs are held to the one-point runs they replaced on the Liberty
that the build just wrote. ``tests/test_batch.py`` does so for the
combinational cells at two grid points, and ``tests/test_batched.py`` for the
flip-flops: a grid point of odds_dffn_1 in a deck of its own (delays, slews
and energies), and setup and hold of odds_sample_1, recovery and removal of
odds_tff_1 and odds_dffn_1, and the sampler's pulse widths, each searched again
at one pair of slews. All must agree within 1 % or 1 ps. ``tests/test_batch.py``
also fixes the process count of every cell kind from ``build/lib/cost.csv``,
and ``tests/test_cost.py`` holds the accounting to a stand-in ngspice that
burns a known amount of CPU time. ``tests/test_sequential.py`` covers the
falling clock: the turned waveform, the measurement trigger on the clock's
fall, and the edges and whens of the clock's energy in both senses.
``tests/test_batch.py`` runs the batched grid at two points of odds_delay_1 at tt,
one of them the point with the largest relative slew difference of the grid,
and holds delay, slew, energy and capacitance to the one-point decks within
1 % or 1 ps (energy and capacitance 1 %), and the leakage of both states to
the one-state runs. It also refuses batched logs in which one point's
measurement is missing, failed or garbled, or in which a point is absent.
``tests/test_cost.py`` runs a stand-in for ngspice that spins for a given CPU
time, and checks that runs add up per account, that a run outside any account
and a failed run are counted, and that two overlapping runs of unequal length,
in both orders, keep their own time. ``tests/test_liberty_compare.py`` checks
the comparison with a value just past and just short of 1 %, a delay under the
1 ps floor, the largest of two differences in both orders, and a table, a
value, a cell or an index that only one side has.

The Verilog models (``odds/verilog.py``) take their specify delays from the tt
Liberty at the kit's second slew and second load (96.6 ps and 23.4 fF). The
flip-flop's ``$setuphold`` and ``$width`` limits are read at the same slew,
which lies between the first two points of the constraint index and is
interpolated there. As in the kit's models, rising and falling D get a
``$setuphold`` each.

The T flip-flop's model clears on ``negedge RN`` and toggles on ``posedge CLK``
in one ``always`` block, and has no ``initial`` statement, since the reset
gives its state. Each output's clock path names the other output as its data
source (``(posedge CLK => (Q : QN))``). The clear paths carry the clear's and
the preset's delay, and ``$recrem(posedge RN, posedge CLK, ...)`` and
``$width(negedge RN, ...)`` sit beside the clock's ``$width`` checks.
``tests/test_verilog.py`` runs the model in Icarus Verilog through a reset, a
clock in reset, toggles and a reset with the clock high.
