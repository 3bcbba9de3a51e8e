The droop detector
==================

The detector is the one of the IHP test chip ("Experimental Verification of
Fast Voltage Droop Correction Circuits", section IV-A, Fig. 2), built from our
Release 1 slices. One clock feeds two delay lines. The control line has N
odds_delay_1 stages on the core supply, and the experimental line has N - 2
odds_tdelay_1 stages whose PMOS sources run from the test supply VDDT. Each
line clocks its own odds_sample_1, and each sampler samples the other line.

With equal supplies the experimental edge arrives two stage delays ahead of the
control edge, so calibrate captures a 1 and detect a 0. As VDDT droops, the
experimental line slows down until its edge falls behind the control edge, and
both samplers change state. The signed-off block is odds_detector_8 (N = 8),
and the generator draws any even N from 4 to 24.

Floorplan
---------

The block has two rows that share the VSS rail. The control row is drawn as
the slices are, and the experimental row is mirrored under it, so the block is
two rows (7.56 um) high with VDD at the bottom and the top edge.

.. list-table::
   :header-rows: 1

   * - Row
     - Slices, left to right
     - N = 8
   * - control (upper)
     - odds_endtap, N odds_delay_1, odds_sample_1 (calibrate), odds_endtap
     - 2 + 40 + 24 + 2 = 68 sites
   * - experimental (lower, mirrored)
     - odds_endtap, N - 2 odds_tdelay_1, odds_fill_1 as wide as two stages,
       odds_sample_1 (detect), odds_endtap
     - 2 + 30 + 10 + 24 + 2 = 68 sites

Both rows are equally wide, so the two samplers stand exactly one above the
other. For N = 8 the block is 32.64 um by 7.56 um (246.76 um2 inside its
boundary). Every join between two slices is an abutment, and signoff checks
the whole block as one cell (``row = false`` in ``signoff/odds.toml``).

Wiring added by the assembler
-----------------------------

The slices carry the lines on Metal2 track 4 by abutment. The assembler
(``odds/detector.py``) adds only what the slices cannot do on their own:

* **Clock fork.** CLK enters on a Metal2 pin at the left edge, centred on the
  shared VSS rail. A Via2 takes it up to a Metal3 riser in the left end
  column, which comes down with a Via2 onto track 4 of each row, so the two
  first stages see the same wire from the pin.
* **Line over the fill.** A Metal2 wire on track 4 carries the experimental
  line across the fill slices to the detect sampler's CLK.
* **Cross jumpers.** Two Metal3 jumpers in the sampler column, where no strap
  runs, take each line from its sampler's CLK pin to the other sampler's D
  pin (track 2). The two would cross, so the control line runs past the
  calibrate D landing and comes down to the detect D pin from the right.
* **Outputs.** CAL and DET continue on track 4 over the right end slices to
  the block's pins.
* **Supplies.** The VDDT straps of the test stages abut into one strap, which
  the block's VDDT pin carries over the left end slice. The two VDD rails are
  joined by a Metal3 riser with via stacks in the right end column.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer and place (N = 8)
   * - CLK
     - input
     - Metal2, left edge, x = 0 to 0.72 um, y = 3.68 to 3.88 um
   * - CAL
     - output
     - Metal2 track 4 of the control row, right edge, y = 5.57 to 5.77 um
   * - DET
     - output
     - Metal2 track 4 of the experimental row, right edge, y = 1.79 to 1.99 um
   * - VDDT
     - supply
     - Metal3 strap of the experimental row, left edge, y = 0.83 to 1.27 um
   * - VDD
     - supply
     - Metal1 rails at the bottom and top edges
   * - VSS
     - supply
     - Metal1 rail in the middle

The LEF (``lef/odds_detector_8.lef``) is CLASS BLOCK and lists every other
piece of metal as an obstruction.

The generator
-------------

``odds/floorplan.py`` turns N into the two rows and refuses anything but an
even whole number from 4 to 24. It imports neither KLayout nor hdl21, so both
the assembler and the hdl21 schematic (``detector()`` in ``odds/netlists.py``)
read the same plan. ``make`` draws the signed-off block::

   build/venv/bin/python -m odds.detector 8 --gds build/gds --lef build/lef
   build/hdl21/bin/python -m odds.netlists --detector 8 --out build/cells

The schematic names the control line's nets ``control1`` to ``control7`` and
``control_end``, and the experimental line's ``test1`` to ``test5`` and
``test_end``. The samplers are ``xcalibrate`` and ``xdetect``, so their inner
nets are ``xcalibrate_s1`` and so on in the extracted netlist.

In KLayout the same assembler is the PCell ``odds_detector`` of the ODDS
library, with N as its one parameter::

   detector = layout.create_cell("odds_detector", "ODDS", {"stages": 12})

Verification
------------

signoff's drc, lvs, pex, lef and original checks cover odds_detector_8 like a
slice. Bench ``detector_equal`` (see the benches document) checks both outputs
and the lag between the lines at equal supplies, at tt and ss. Two planted
faults guard the generator and the assembler:

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
   * - ``short_experimental``
     - ``tests/faults/short_experimental.patch``: the experimental line is N
       stages long, in layout and schematic
     - spec row detect_equal
   * - ``vddt_strap_cut``
     - ``tests/faults/vddt_strap_cut.patch``: the VDDT strap stops after the
       first test stage
     - lvs of odds_detector_8, and spec row calibrate_equal

Bench ``detector_sweep`` finds the trips as VDDT falls (next section).

Model views
-----------

For a timing tool the detector is a register clocked by CLK whose next state
is always 1, with CAL as the state and DET as its inverse. That is what it does
at equal supplies: every rising clock makes calibrate take 1 and detect take 0.
A droop cannot be stated in Liberty or in a plain Verilog model, so the trips
are the benches' business and the models hold only what a block needs to place
and time the detector.

.. list-table::
   :header-rows: 1

   * - View
     - Holds
   * - ``lib/odds_tt_1p20V_25C.lib``, ``lib/odds_ss_1p08V_125C.lib``
     - CLK to CAL (rising) and CLK to DET (falling) over 3 by 3 slews and
       loads, CLK's capacitance and energy, leakage, VDDT as a ``pg_pin``
   * - ``verilog/odds_detector_8.v``
     - ``IQ`` starts at 0 and takes 1 on every rising CLK; CAL is ``IQ`` and
       DET its inverse
   * - ``lef/odds_detector_8.lef``
     - CLASS BLOCK, pins and obstructions

Neither sampler has a reset, so the models start from the power-up state in
which the first clock switches both outputs: CAL low and DET high. Both are
characterised on the extracted netlist by ``odds/characterise.py``, and
signoff's logic, liberty and arcs checks simulate them again. The
characterisation document (section "Droop detector") gives the decks.

Trips under a drooping VDDT
---------------------------

As VDDT falls, the experimental line slows and its edge at the samplers moves
from two stage delays ahead of the control edge toward it. Detect changes
first, while the experimental edge is still a little ahead. Calibrate follows
some 5 mV of VDDT lower. The bench's scan, bisection and hand estimate are
described in the benches document (section "Detector sweep"). The bench
printed these figures under ``signoff run`` in the CI run of 4bb1571.

======================  ==========  ==========  ==========  ==========
VDDT / VDD at the trip  tt detect   tt cal.     ss detect   ss cal.
======================  ==========  ==========  ==========  ==========
extracted               0.90365     0.89948     0.91193     0.90682
schematic               0.91406     0.87708     0.92102     0.88636
hand estimate, N = 8    0.90291     0.89849     0.91105     0.90600
======================  ==========  ==========  ==========  ==========

At tt the extracted trips lie at 1.084 V (detect) and 1.079 V (calibrate),
a droop of some 116 mV. The schematic puts calibrate 27 mV lower at tt and
22 mV lower at ss, and detect 12 mV and 10 mV higher. The hand estimate is
built from the extracted slices without the block's wiring and still lands
within 1.2 mV of the extracted trips, so most of that shift comes from the
parasitics inside the slices, not from the wiring between them. Calibrate is
the more sensitive output. Its D swings only to VDDT, and near its trip its
master has not resolved when the slave opens onto it.

The same tables give the trips of other line lengths. A longer line trips at
a smaller droop:

==============  ==========  ==========  ==========  ==========
N               tt detect   tt cal.     ss detect   ss cal.
==============  ==========  ==========  ==========  ==========
6               0.87595     0.87140     0.88571     0.88086
8               0.90291     0.89849     0.91105     0.90600
12              0.93265     0.92895     0.93862     0.93473
16              0.94898     0.94623     0.95357     0.95038
==============  ==========  ==========  ==========  ==========

The trip study (document "Trip voltage against line length") draws,
extracts and sweeps these four lengths and sets their trips beside these
estimates.

A detector that has tripped does not clear at the same VDDT. Each sampler
near its trip keeps the level it stored, so the outputs return to their
equal-supply levels only some 20 to 40 mV above the trips (benches document,
section "Detector sweep").

At equal supplies, with the offsets taken at the inputs of the last stages,
calibrate changes once the experimental edge trails the control edge by
16.6 ps (tt) or 27.2 ps (ss), and detect by 10.9 ps or 17.2 ps. The
experimental edge arrives 96.9 ps (tt) and 156.1 ps (ss) ahead, so each
sampler has more than 100 ps of margin at tt and more than 170 ps at ss.
