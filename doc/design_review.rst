Design review
=============

The plan of ODDS was reviewed once before any cell was drawn. The ten cases
below are the ones that held, each with what we changed and where it is
covered. A row whose cover is an issue or a release is not covered yet, and the
part it needs stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - What goes wrong
     - What we do
     - Covered by
   * - DR1
     - In the routed block the power grid is built before global placement,
       so no stripe lands on the Metal3 strap of odds_tdelay_1, VDDT floats and
       routed LVS fails.
     - Test-supply slices are placed at fixed positions in a floorplan hook,
       under a VDDT stripe with vias down to their straps, before the grid is
       built.
     - signoff's routed check on ``block/``, which holds three abutted
       odds_tdelay_1 placed FIXED by ``block/test_supply.tcl`` under the VDDT
       stripe of ``block/pdn.tcl``, with VDDT as a block pin. The grid drops a
       via stack from the TopMetal1 stripe onto a Metal3 wire over the slices'
       straps. ``tests/test_block.py`` reads the routed ODB and finds every
       VDDT pin on net VDDT and every test-supply slice fixed, and the same
       checks fail on the planted placements of ``tests/cases/block/``.
   * - DR2
     - Two T flip-flops, one on each clock edge, on one reset: released while
       CLK is high, the falling one toggles first and the 90 and 270 degree
       phases swap. The Verilog model starts either way, so the logic check
       cannot see it.
     - The 90 degree stage is odds_dffn_1, a falling-edge D flip-flop that
       samples the 0 degree Q, so the order is fixed by construction.
     - Release 2 (bench divider_phases, releasing RN once with CLK high and
       once with CLK low). odds_tff_1, the 0 degree stage, is characterised
       with recovery and removal of RN against the rising CLK edge, and
       signoff's arcs check works the cell at each and disturbs it 30 % short
       of it. Its removal is negative on the extracted netlist (about -12 ps at
       tt and -18 ps at ss for the fastest slews), so RN released while CLK is
       high clears removal by at least that much, and the first toggle comes
       on the next rising edge.
   * - DR3
     - Two stages sized like sg13g2_inv_1 give only about 110 ps (tt) and
       175 ps (ss) of offset, and a sampler as slow as sg13g2_dfrbp_1 leaves
       about 10 ps of it. The trip formula N / (N - 2) ignored setup and hold.
     - Trips are written as (N - 2) d_T = N d - t_setup for calibrate and
       N d + t_hold for detect. Spec rows: no flip for a 3 % droop, both
       flipped before 0.8 of VDD. Stage delay and sampler are sized together.
     - Release 2 (bench detector_sweep at tt and ss, extracted, against the
       hand estimate from the single-stage delay). Both lines carry the same
       rising clock edge, so the flip-flops see D rising: calibrate needs the
       setup and detect the hold of a rising D. At 18.6 ps on D and CLK the
       committed Liberty gives setup 30.4 ps and hold 30.4 ps at tt, and
       54.4 ps and 48.4 ps at ss. Half of two odds_delay_1 rising delays at
       1 fF is 40.0 ps (tt) and 60.6 ps (ss), so each limit is under half the
       offset, but not well under it at ss. What decides each sampler in
       place is its metastable offset, not setup and hold (case R2-2):
       bench detector_sweep in the CI run of ec421cb put calibrate's change
       at a lag of 16.6 ps (tt) and 27.2 ps (ss) and detect's at 10.9 ps and
       17.2 ps, against an equal-supply lag of -96.9 ps and -156.1 ps, so
       each sampler has more than 100 ps of margin at tt and 170 ps at ss.
       Both trips lie inside the specification's band at tt and ss, and the
       row that held the shortfall was closed with that run.
   * - DR4
     - Sweeping VDDT down to VDD / 2 runs past the alias point near 0.74 V,
       where the experimental line lags by half a period and the outputs read
       "no droop" again.
     - The sweep runs from VDD down to 0.8 of VDD, counts each output's first
       change and reports the two trips apart.
     - Release 2 (bench detector_sweep, and a test of the trip finder on a
       record that flips back).
   * - DR5
     - The ORFS floorplan step runs eliminate_dead_logic and unbuffer before
       any dont_touch of ours, and deletes odds_endtap (no signal pin) and
       odds_delay_1 (a buffer to the resizer).
     - PRE_FLOORPLAN_TCL runs global_connect and sets every non-clocked ODDS
       instance dont_touch; clocked cells drive block ports.
     - signoff's routed check on ``block/`` in every CI run, and
       ``tests/test_block.py``, which reads the routed ODB and finds every row
       cell of ``signoff/odds.toml`` placed. On this machine the deletion came
       one step later than the case says: without the hook the floorplan kept
       every instance, and global placement's remove_buffers deleted all four
       odds_delay_1. The hook covers both steps.
   * - DR6
     - Datasheets built by ``make`` from signoff's figures cannot be made on
       a fresh clone, before ``signoff run`` has run.
     - Datasheets are written from the committed Liberty and LEF only and name
       the run that made them.
     - ``odds/datasheet.py`` reads only ``lib/`` and ``lef/`` (and the kit's
       Liberty for the comparison), and ``make check`` writes the pages on a
       fresh clone in every CI run before signoff's rebuilt check compares them
       with ``doc/datasheets/``. ``tests/test_datasheet.py`` checks one delay of
       each page against the Liberty and the kit's table.
   * - DR7
     - The characteriser loads no transistor model: the kit's .spiceinit
       resolves $PDK_ROOT/$PDK, and PDK names another kit here; with an empty
       HOME there is no .spiceinit at all.
     - Every run folder gets its own .spiceinit with absolute OSDI paths under
       $PDK_ROOT/ihp-sg13g2; nothing reads PDK or HOME.
     - ``tests/test_characterise.py`` runs one grid point and both leakage
       states with an empty HOME and PDK=nokit and matches the committed
       Liberty within 0.5 %. CI itself runs with an empty HOME.
   * - DR8
     - Bisected setup, hold, recovery and removal at two corners take about
       2,560 transients, 166 core-minutes, which is 83 minutes on two cores
       before anything else runs.
     - Budgets are kept in core-minutes. A constraint search starts from one
       transient that steps the offset every cycle and refines it in two or
       three runs; sweeps stop at the first change of both outputs.
     - CI timed on this machine and under ``taskset -c 0,1``, with the
       core-minutes of characterisation, block and ``signoff run``, in the
       closing notes of issues 2 and 3. odds_sample_1's setup, hold and pulse
       widths come from ``odds/constraint.py`` in one bracketing run and at
       most three refining runs per pair of slews, and both corners of the
       cell took 8.9 core-minutes on its first extracted netlist
       (``tests/test_constraint.py``). With all four cells, the benches
       sample_tau and kit_compare and the planted fault, ``.ci/run`` on a clean
       clone of issue 4 took 6 min 13 s on 8 cores and 11 min 25 s under
       ``taskset -c 0,1``, about 20 core-minutes of processor time each.
       Since issue 5, ``.ci/run`` prints the wall and processor time of every
       heavy step. With odds_tff_1 and its planted fault added, a clean clone
       of 1fdd2ae took 6 min 19 s on 8 cores and 15 min 25 s under
       ``taskset -c 0,1``. Their steps, in core-minutes (8 cores / 2 cores),
       against the plan's budgets: characterisation of all five cells 14.8 /
       18.3 (budget 40), the block 1.1 / 1.3 (budget 10), ``signoff run``
       with both faults and both benches 5.8 / 6.0 (budget 30), and the
       benches alone 3.9 as they printed it in the 8-core run (budget 20).
       The tests took 1.1, and the whole run 23 / 27. In issue 13, which moved
       the sampler's grid to gear, a clean clone of 3950532 took 20 min 28 s
       on 8 cores and 39 min 40 s under ``taskset -c 0,1`` on a slower
       machine. Every step took two to three times the core-minutes of the
       run of 1fdd2ae, the block and the tests too, which issue 13 did not
       touch: characterisation 44.7 / 44.4, the block 2.9 / 2.5,
       ``signoff run`` 16.5 / 15.3, the tests 2.8 / 2.6, and the whole run
       69 / 67. Characterisation is over its Release 2 budget of 40 there
       with Release 1's cells alone (``plan:budget:characterisation``). In
       issue 14, which added odds_fill_1, odds_detector_8, bench
       detector_equal and four fault entries, a clean clone of eed564f took
       14 min 12 s on 8 cores and 27 min 46 s under ``taskset -c 0,1`` on the
       same kind of machine: characterisation 34.5 / 28.8, the block 1.6 /
       2.0, ``signoff run`` 15.8 / 14.0 (detector_equal 0.7 / 0.6 of it, as
       the bench printed), the tests 2.3 / 2.4. In issue 15, which added bench
       detector_sweep, a clean clone of ec421cb took 15 min 45 s on 8 cores
       and 36 min 45 s under ``taskset -c 0,1``: characterisation 29.9 /
       36.2, the block 1.9 / 2.2, ``signoff run`` 26.0 / 24.1 (detector_sweep
       10.0 / 10.7 and detector_equal 0.7 / 0.7 of it, as the benches
       printed), the tests 2.4 / 2.6. In issue 16, which added the
       detector's Liberty and Verilog and bench detector_points (30
       mismatch samples), a clean clone of a12e803 took 20 min 3 s on
       8 cores, and one of 33fae44 (a12e803 and one more test) 48 min 27 s
       under ``taskset -c 0,1``: characterisation 39.9 / 41.2, the block
       2.3 / 2.5, ``signoff run`` 34.5 / 38.5, the tests 3.4 / 3.8. The
       benches printed 25.4 / 28.8 of ``signoff run`` (detector_points
       5.3 / 5.8, detector_sweep 10.3 / 12.6), so on two cores they missed
       their budget of 28 (``plan:budget:benches``). Characterisation met
       the plan's budget of 45 in both runs, and the row that held it to an
       earlier budget of 40 is closed. In issue 17, which added odds_dffn_1,
       its place in the block (a sixth row) and its fault, and batched the
       characteriser, a clean clone of 0ca7217 took 14 min 56 s on 8 cores,
       and one of ac083ae (0ca7217 with a refactoring of the benches and this
       text) 37 min 57 s under ``taskset -c 0,1``: characterisation 37.4 /
       40.9 (the characteriser printed 37.23 / 40.67, of which odds_dffn_1
       17.07 / 18.91), the block 1.8 / 2.1, ``signoff run`` 25.2 / 22.4 (the
       benches printed 24.9 / 22.5, detector_sweep 14.5 / 13.4 of it), the
       tests 3.1 / 3.2. Characterisation met the plan's budget of 45 and the
       benches their 28 in both runs, so the row that held the benches' miss
       is closed. A last clean clone of 36ba2b9, which changed only text,
       took 17 min 39 s on 8 cores, and there the characteriser printed
       49.08 core-minutes (odds_dffn_1 21.85), over the budget, so it stands
       as ``plan:budget:characterisation``. The benches printed 26.9 in that
       run, within their 28.
   * - DR9
     - The platform's make_tracks puts Metal1 y-tracks every 0.48 um and
       Metal2 every 0.42 um from 0, so the line track at 1.89 um is off every
       horizontal track.
     - The block has its own track file: horizontal tracks every 0.42 um from
       0.21 um (3.78 um is 9 x 0.42, so mirrored rows match), vertical every
       0.48 um.
     - ``block/tracks.tcl`` (MAKE_TRACKS) in the routed block. The detailed
       router ended with zero violations in the clean-clone CI run of issue 3,
       and signoff's routed check passes DRC and LVS on the result. The pin-access report that shows an access point
       on every slice pin is Release 3 (``plan:report:pin_access``).
   * - DR10
     - The flip-flop widths were below the kit's equivalents, which are drawn
       on Metal1 alone and give no tracks to buses.
     - Widths are estimated from the kit's equivalents plus 20 %:
       odds_sample_1 30 sites, odds_tff_1 and odds_dffn_1 34.
     - odds_sample_1 came out at 24 sites (43.5 um2 inside its boundary,
       signoff's lvs figure), below the estimate and below sg13g2_dfrbp_1's 29,
       because it has no reset. Its datasheet gives its area as 0.83 times
       sg13g2_dfrbp_1's. odds_tff_1 came out at 27 sites (48.99 um2), also
       below the estimate and 0.93 times sg13g2_dfrbp_1's area, although
       CLK and RN cross its whole width on tracks 5 and 7. Both reach their
       gates through short Metal3 drops, which its LEF lists as obstructions.

Second review
-------------

A second reading of the plan and the specification raised two more cases.
Neither part is built yet, so the rule is written here and on the part's row
of ``signoff/pending``, and the case will be simulated when the part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - What goes wrong
     - What we do
     - Covered by
   * - 1
     - The divider's spacing limit is 5 % of a quarter output period, but its
       errors are fixed delays (Q against QN, rising against falling
       clock-to-Q). A bench at a slow clock passes a divider that misses the
       limit at the test chip's 400 MHz.
     - Bench divider_phases runs with CLK at 400 MHz, the test chip's clock,
       at tt and ss, with the same stated load on all four phase outputs.
     - Release 2 (bench divider_phases; row ``plan:bench:divider_phases``).
   * - 2
     - Eight three-state drivers share the tap bus of odds_pline_8. With every
       SEL low the bus floats; a change from one tap to the next leaves a gap
       or an overlap, and an overlap while an edge sits between the two taps
       makes the drivers fight and can add a clock pulse.
     - SEL is one-hot. The bus has a keeper (or a default driver) that holds
       it while no tap is selected. SEL may change only while the line is
       quiet, between the edge leaving the last stage and the next clock edge.
       odds_pdelay_1 and odds_pline_8 are drawn to these rules.
     - Release 2 (a bench for all SEL low and for changes between neighbouring
       taps under a running clock; rows ``plan:cell:odds_pdelay_1``,
       ``plan:block:odds_pline_8`` and ``plan:bench:pline_select``).

Release 2 review
----------------

Before Release 2 the changed plan was read once more, against a stand-in
detector built from the extracted Release 1 cells. Four cases held. R2-1 is
covered since the detector was assembled, R2-2 since its sweep bench landed,
R2-3 since bench detector_points landed, and R2-4 since the batched
characteriser landed with odds_dffn_1.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - What goes wrong
     - What we do
     - Covered by
   * - R2-1
     - With the experimental line as long as the control line, the lag at
       equal supplies is a few ps (3.4 ps at tt), inside the window in which
       odds_sample_1 still captures a D that arrives after its clock.
       Calibrate keeps reading 1, so a fault judged on calibrate_equal is
       never caught, while detect reads full VDD.
     - The fault short_experimental must fail spec row detect_equal.
       vddt_strap_cut stays on calibrate_equal and on lvs, because with the
       strap cut the line stops and calibrate reads 0 V.
     - signoff's faults check, with the patches ``tests/faults/short_experimental.patch``
       and ``tests/faults/vddt_strap_cut.patch``. short_experimental fails
       detect_equal and, in a second entry, calibrate_equal as well: bench
       detector_equal starts each sampler once storing 0 and once storing 1,
       and with a lag of +2.6 ps (tt) or +4.2 ps (ss) both samplers keep what
       they stored, so calibrate reads 0 in one run. vddt_strap_cut fails lvs
       of odds_detector_8 and calibrate_equal (3.7e-08 of VDD at tt). The
       bench's figures under each fault and corner are in the benches
       document, section "Detector at equal supplies".
   * - R2-2
     - A hand estimate that takes each sampler's offset from sample_tau (near
       zero at sharp slews) puts both trips where the two lines' edges
       coincide, calibrate first. In place detect changes first, 30 to 50 mV
       above that point, because it is clocked by an edge that swings only to
       VDDT.
     - Each sampler's offset is measured in place with a two-stage stand-in
       (odds_delay_1 and odds_tdelay_1 driving CLK and D as in the block,
       VDDT as a parameter). The estimate uses both offsets, expects detect
       first, and checks each trip to 10 mV and the order.
     - Bench detector_sweep runs the stand-in and the single-stage delays on
       the extracted slices at every VDDT of its scan and predicts N = 8 from
       them. At tt the estimate is within 1.2 mV of the extracted trips and at
       ss within 1.0 mV, with detect first in both, as the extracted detector
       has it. Spec rows trip_hand_estimate and trip_hand_order in
       ``signoff/odds.toml`` hold the comparison at every corner, and
       ``tests/test_detector_sweep.py`` fails it with the order swapped or the
       ratio inverted to VDD / VDDT. The samplers keep their stored level over
       a window of some tens of ps near a trip, so the stand-in and the sweep
       both start them at their equal-supply levels (benches document,
       section "Detector sweep").
   * - R2-3
     - Thirty mismatch samples, each swept like the nominal run, cost about
       32 core-minutes on the extracted netlist alone.
     - Each sample runs one deck that holds VDDT at 0.97 and then at 0.8 of
       VDD, on the extracted netlist only, and prints two 0/1 figures that
       stretch rows read with ``statistic = "mean"``.
     - Bench detector_points runs one deck per sample on the extracted
       detector at tt, VDDT held at 0.97 and then at 0.8 of VDD, and the
       stretch rows points_hold and points_flip in ``signoff/odds.toml`` read
       its two figures over samples = 30 with ``statistic = "mean"``. In
       ``signoff sim signoff/odds.toml detector_points --samples 30 -j 4`` on
       commit 38b801e all 30 samples held at 0.97 and flipped by 0.8, and the
       samples took 5.51 core-minutes as the bench printed them (0.134 to
       0.225 each), against the estimate of about 4. ``signoff run
       signoff/odds.toml --only spec -j 4`` on commit 31f7bf4 gave the same
       figures in 4.36 core-minutes. The benches document,
       section "Detector points under mismatch", gives the spread of the lag
       between the lines over the samples. In the CI runs of a12e803 (8
       cores) and 33fae44 (under ``taskset -c 0,1``) the rows printed 1 and
       1 again, and the 30 samples took 5.3 and 5.8 core-minutes.
   * - R2-4
     - The budget lines did not scale with Release 2's counts of nine
       sequential and about eighteen combinational cell-corners, and batching
       saves only the model loading of a flip-flop transient.
     - Budgets are recomputed per cell-corner from Release 1's costs and held
       on the faster machine. CI is timed on 8 and on 2 cores at every issue,
       and a missed 2-core aim stands on ``signoff/pending`` as a plan row.
     - The CI times in row DR8 and in each closing note. The characteriser
       prints its ngspice processes, simulated cycles and core-minutes per
       cell, corner and kind of run and writes them to ``build/lib/cost.csv``,
       and ``tests/test_batch.py`` fixes the process count of each cell kind
       from that file. A characterisation over its budget stands on
       ``signoff/pending`` as ``plan:budget:characterisation``.

Release 3 review
----------------

When the droop step, the remaining Release 2 cells and Release 3 were filed,
the changed plan was read once more against the figures measured so far,
among them a probe of the droop monitor routed on Metal1 and Metal2. Four
cases held, and one claim did not. The parts that R3-1, R3-2 and R3-4 concern
are not built yet, so each rule stands here and on the part's row of
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - What goes wrong
     - What we do
     - Covered by
   * - R3-1
     - A droop monitor that decodes CAL 0 with DET 0 as a fault raises a false
       alarm on a slow recovery, because detect returns before calibrate, and
       after reset, because the kit's flip-flops clear to 0.
     - The monitor has no fault output. DROOP is the synchronised DET and
       DEEP the synchronised inverse of CAL, and every register resets to the
       no-droop code. The monitor's bench has both trips and both release
       points.
     - Release 3 (the monitor's bench with a slow recovery and a reset inside
       a droop; row ``plan:block:release3_detector``), and detector_step's
       release ratios (rows ``odds:spec:step_*``).
   * - R3-2
     - The metastability estimate gave every stage more than 3T/4 of
       resolution, but the stage that goes metastable is the detector's own
       sampler, which is clocked late and leaves about 0.55 T at ss.
     - The estimate is worked out stage by stage, with the sampler's in-place
       delays and odds_sample_1's tau and the kit flip-flop's tau for each
       synchroniser stage.
     - Release 3 (the estimate's table, its inputs named by run; row
       ``plan:block:release3_detector``).
   * - R3-3
     - The budget projection left out odds_divider and odds_pline_8, whose
       Liberty at every corner puts characterisation at 30 to 55
       core-minutes and the whole run past the 2-core hour.
     - Both blocks are counted, blocks are characterised on reduced grids,
       and each issue prints its core-minutes. A 2-core miss stands on
       ``signoff/pending`` with its figures.
     - odds_detector_8 is characterised on 3 by 3 slews and loads (the
       characterisation document, section "Droop detector"). CI times in row
       DR8 and in each closing note. The benches' 2-core miss of 33fae44
       stood as ``plan:budget:benches`` until both CI runs of issue 17 met
       the budget.
   * - R3-4
     - Eight step phases 312.5 ps apart put a droop step inside the
       experimental line's flight only once or twice, never at the time when
       the in-flight edge reaches a sampler at its trip, and outputs read only
       at clock edges miss a runt pulse.
     - Step times are spread over the flight at least one per stage delay,
       one more per sampler is bisected to its trip, and reversals are
       counted as crossings of VDD/2 at any time.
     - Release 2 (bench detector_step at tt and ss; rows
       ``odds:spec:step_latency``, ``odds:spec:step_reversals`` and
       ``odds:spec:step_release``).
   * - R3-5
     - Claim: with equal lines both samplers keep a stored 0, so
       short_experimental no longer fails detect_equal.
     - Not a fault of the design: detector_equal runs from both stored
       states, and the fault fails detect_equal from the stored-high start
       and calibrate_equal from the stored-low start.
     - signoff's faults check, six entries, passed in the CI runs of a12e803
       and 33fae44.
