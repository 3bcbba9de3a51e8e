# ODDS

ODDS is a library of KLayout PCells for IHP SG13G2. It draws digital
primitives and delay-line slices on the kit's CoreSite, so that the slices of a
line abut left to right and pass the line's signal on one Metal2 track. The
target is the droop detector of the IHP test chip and the T-flip-flop phase
divider beside it.

Release 1 is complete except for the items on `signoff/pending`. Its five
cells are drawn, characterised at tt and ss and placed in the routed block, and
every check of `signoff run` passes for them. Release 2 (the droop detector, the
phase divider, the programmable delay and more cells) is under way. Its first
parts are the fill slice odds_fill_1 and the droop detector odds_detector_8.
The detector is drawn and passes signoff's drawn checks. It reads correctly at
equal supplies at tt and ss (bench `detector_equal`) and trips as VDDT droops
(bench `detector_sweep`: detect at 0.904 and calibrate at 0.899 of VDD at tt,
extracted, in the CI run of ec421cb). Under mismatch all 30 samples at tt hold
at 0.97 of VDD and flip by 0.8 of VDD (bench `detector_points`, CI run of
a12e803). Its Liberty at tt and ss, its Verilog model and its datasheet
describe it at equal supplies, as a register that takes CAL to 1 and DET to 0
on every rising CLK, so that a block can place it as a macro. The divider's
90 degree stage odds_dffn_1, a D flip-flop that stores on the falling edge
with an active-low reset, has every view and a place in the routed block; the
divider itself is not assembled yet. The run ends in
`SIGNOFF OPEN` rather than `SIGNOFF PASS` because the rest of Release 2 is
still open.

| Cell | Function | Size | Pins |
|---|---|---|---|
| odds_delay_1 | two-inverter delay stage, inverters sized as sg13g2_inv_1 | 5 sites, 2.40 x 3.78 um | A (Metal2 track 4, left side), Y (track 4, right side) |
| odds_tdelay_1 | the same stage with its PMOS sources on the test supply VDDT | 5 sites, 2.40 x 3.78 um | A (track 4, left side), Y (track 4, right side), VDDT (Metal3 strap across the width) |
| odds_sample_1 | sampling flip-flop, transmission-gate master-slave, no reset | 24 sites, 11.52 x 3.78 um | CLK (track 4, left side), Q (track 4, right side), D (track 2), QN (track 3) |
| odds_tff_1 | T flip-flop, toggles on the rising edge, asynchronous active-low reset | 27 sites, 12.96 x 3.78 um | CLK (track 5, across), RN (track 7, across), Q (track 2), QN (track 3) |
| odds_dffn_1 | D flip-flop, stores D on the falling edge, asynchronous active-low reset | 27 sites, 12.96 x 3.78 um | CLK (track 5, across), RN (track 7, across), D (track 1), Q (track 2), QN (track 3) |
| odds_endtap | end and tap slice: rails, taps and wells, no device | 2 sites, 0.96 x 3.78 um | none |
| odds_fill_1 | fill slice: rails, wells and implants, no device and no tap | 1 site, 0.48 x 3.78 um | none |
| odds_detector_8 | droop detector block, two rows: 8 odds_delay_1 and 6 odds_tdelay_1 lines, two odds_sample_1 | 68 sites, 32.64 x 7.56 um | CLK (Metal2, left side), CAL and DET (track 4 of each row, right side), VDDT (Metal3, left side) |

Every cell also has the VDD and VSS rails on Metal1. odds_detector_8 is a
block (LEF CLASS BLOCK) of two mirrored rows that share VSS, with VDD at its
bottom and top edges. [The droop detector](doc/detector.rst) describes its
floorplan and its generator, which draws any even line length from 4 to 24.
[Trip voltage against line length](doc/trip_study.rst) sweeps N = 6, 8, 12
and 16 at tt and ss and shows how a longer line trips at a smaller droop
(`make study`, outside CI).
What is not built yet is listed, with its reason, in `signoff/pending`, and
`tests/test_readme.py` checks that the table above holds every cell of
`signoff/odds.toml` at the size of its LEF.

## Building and checking

On a fresh machine, from the repository's root:

    make          # builds the library: GDS under build/gds and the committed views
    make check    # runs the tests, the routed block and the whole sign-off

`make` draws the GDS, extracts it (`signoff extract`), characterises it in
ngspice at tt and ss, and copies LEF, schematics and Liberty into the
committed views. It then writes the Verilog models and the datasheets from the
committed Liberty and LEF, and draws a picture of each cell's layout with
KLayout under build/pictures (`make pictures`), which the datasheets link to.
It also plots the trip study's committed data into build/trip_study.png.
`make check` builds into build/ only and never touches the committed views, so
the sign-off compares them with what was just built. CI runs `make check`
(`.ci/run`), and then prints the wall and processor time of each heavy step,
which the Makefile records with `/usr/bin/time` in build/times.txt. The
characteriser uses every core that `nproc` gives. It prints the ngspice
processes, simulated cycles and core-minutes of every cell and corner and
writes them to build/lib/cost.csv; doc/characterisation.rst describes it.

The build needs:

- the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`);
- Python 3.11 or newer with `venv` (`python3`, or the interpreter that
  `PYTHON` names); the Makefile installs the klayout module, liberty-parser and
  pytest with it in `build/venv`;
- Python 3.11 or 3.12 with `venv` for hdl21 7.0.0 and ihp-hdl21 7.0.0, which
  the Makefile installs in a venv of their own, `build/hdl21`. It takes the
  first of `python3.12`, `python3.11` and `python3` on `PATH` whose version
  fits, or the interpreter that `HDL21_PYTHON` names, and stops with a message
  naming the versions it needs when there is none (`make hdl21-python` prints
  the pick);
- ngspice (45 here) for the characteriser and the benches, and
  OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) for the
  routed block;
- Icarus Verilog (`iverilog`), in which a test runs the flip-flops' Verilog
  models, and GNU time (`/usr/bin/time`) for the step times;
- `signoff`, the sign-off command of this machine. It is the project's
  sign-off: `signoff run signoff/odds.toml` judges what `make` built. Only a
  run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
  every failing item stands on `signoff/pending`.

The specification, `signoff/odds.limits.toml`, is locked and is never edited
here. The cell list, the views and the rebuilt views are in
`signoff/odds.toml`.

## Placing the cells in KLayout

The same drawing code is registered as the KLayout PCell library ODDS. Start
KLayout with the kit's folder and ours on `KLAYOUT_PATH`:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:$PWD/klayout klayout -e

The macro `klayout/pymacros/odds.lym` registers the library when KLayout
starts, after the kit's own macro has registered SG13_dev. The library browser
then lists ODDS with a PCell for each cell of the table above (odds_endtap
takes its width in sites as a parameter), `odds_line` (an end slice, N delay
stages and an end slice; parameter: stages) and `odds_detector` (the droop
detector; parameter: stages, the line length N). `tests/test_klayout_macro.py` starts the KLayout application in this
way (`klayout -zz`) and places a line from the library.

From Python, headless:

    import klayout.db as db
    from odds import kit, library

    kit.load_pcells()
    library.load()
    layout = db.Layout()
    line = layout.create_cell("odds_line", "ODDS", {"stages": 8})

[Using ODDS](doc/using.md) is a short guide for new colleagues. It covers placing
the cells in KLayout, drawing a line with a worked example that
`tests/test_using.py` runs, and adding the library to an
OpenROAD-flow-scripts design.

## Where things are

| Path | Holds |
|---|---|
| odds/ | template, primitives, stick parser and compiler, PCell library, the detector's floorplan and assembler, LEF writer, hdl21 netlists, characteriser, Liberty, Verilog and datasheet writers, layout pictures, the trip study |
| cells/ | one stick diagram (`.stick`) and one schematic (`.spice`, written by `odds/netlists.py`) per cell |
| lef/ | LEF abstracts, written by `odds/lef.py` from the drawn layout |
| lib/ | Liberty at tt and ss, written by `odds/characterise.py` |
| verilog/ | Verilog models with specify delays, written by `odds/verilog.py` from the tt Liberty |
| benches/ | our ngspice benches, run by signoff once per corner: `sample_tau` (tau of odds_sample_1), `kit_compare` (our cells beside sg13g2_buf_1 and sg13g2_dfrbp_1), `detector_equal` (the detector at equal supplies), `detector_sweep` (its trips under a falling VDDT, with the hand estimate) and `detector_points` (30 mismatch samples at two fixed VDDT) |
| block/ | the OpenROAD-flow-scripts block that signoff's routed check reads |
| klayout/ | the autorun macro of the PCell library |
| signoff/ | `odds.toml`, the locked `odds.limits.toml`, `pending`, and `trip_study.toml` for the trip study's other line lengths |
| tools/ | `hdl21_python.sh`, the Makefile's pick of an interpreter for `build/hdl21` |
| tests/ | pytest; `cases/` holds inputs we write, `fixtures/` files from elsewhere (signoff's printed figures), `faults/` the planted faults |
| doc/ | the guide `using.md`, design notes (`stick.rst`, `detector.rst`, `characterisation.rst`, `benches.rst`), the trip study `trip_study.rst` with its data (`trip_study.csv`, written by `odds/trip_study.py`), the design review table, and one datasheet per cell in `datasheets/` (written by `odds/datasheet.py`) |
