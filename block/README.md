# Routed test block

signoff's `routed` check needs a placed and routed block that uses every row cell as it is drawn. This folder holds that block as an OpenROAD-flow-scripts design on the ihp-sg13g2 platform. The netlist (`odds_block.v`) is a chain of four odds_delay_1 slices between an sg13g2_buf_1 input buffer and an sg13g2_dfrbp_1 flip-flop, plus two odds_endtap instances. It is given to the flow as written (SYNTH_NETLIST_FILES), so Yosys only copies it.

`make block` runs the flow into `build/block/orfs` and copies the results to `build/block/6_final.odb` and `build/block/6_final.gds`, which signoff reads. Each run starts from an empty work folder, because the flow decides what to redo from file times alone. `tests/test_block.py` reads the ODB and checks that every row cell listed in `signoff/odds.toml` is placed and that each slice has a free site on both sides.

## Files

| File | Contents |
|---|---|
| `config.mk` | design config, passed to the flow as DESIGN_CONFIG |
| `block.mk` | the `block` target, included from the top Makefile |
| `odds_block.v` | structural netlist |
| `constraint.sdc` | 5 ns clock on `clk`, 20 % I/O delays |
| `keep_slices.tcl` | PRE_FLOORPLAN_TCL: global connections and dont_touch on the slices |
| `tracks.tcl` | MAKE_TRACKS: routing tracks |
| `padding.tcl` | placement padding, sourced before every step that places cells |
| `pdn.tcl` | PDN_TCL: the power grid |
| `placement.py` | writes the placed instances of an ODB as JSON, under `openroad -python` |

## How the flow is adapted

Our Liberty goes in ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, because the platform ignores ADDITIONAL_LIBS. The LEF comes from `lef/` and the GDS from `build/gds/`. The variables BLOCK_TYP_LIB and BLOCK_SLOW_LIB of `block.mk` name other Liberty files if needed.

The flow removes buffers and dead logic before placement, and without `keep_slices.tcl` the global placer's remove_buffers deleted all four delay slices. The hook therefore sets every ODDS instance without a clock pin, and its nets, dont_touch. Clocked slices stay free, because CTS must reconnect their clock pins, and their outputs must drive block ports so that they are not removed as dead logic.

The platform's tracks miss the slices' Metal2 tracks, so `tracks.tcl` puts horizontal tracks every 0.42 um from y = 0.21 um and vertical tracks every 0.48 um on Metal1 to Metal5. A row is 9 horizontal pitches high, so the tracks match in mirrored rows too. For this to hold, the core must start on a multiple of 3.78 um in y (the floorplan snaps it there anyway) and of 0.48 um in x.

A slice's line pins touch its sides, so `padding.tcl` gives every `odds_*` master one site of padding on each side. The padding lives only in the running tool, so the file is sourced again before global placement, resizing, detailed placement, CTS and global routing.

The platform grid needs a TopMetal2 ring and a 75.6 um strap pitch, which do not fit a block this small. `pdn.tcl` keeps the Metal1 rails and adds TopMetal1 straps (1.8 um wide, pitch 10.56 um) that also serve as the VDD and VSS block pins. Between strap pairs 5.16 um stays free, which is room for a VDDT strap when the test-supply slices arrive. Signal routing uses the platform's Metal2 to Metal5.

## Results

These figures are from `make block` runs on this machine on 2026-12-19, under `/usr/bin/time -v`, with the Liberty of commit 05ca1ce, and from one `signoff run signoff/odds.toml --only routed` on their result.

| Item | Value |
|---|---|
| Die, core | 30.72 x 26.46 um, 21.12 x 18.90 um (5 rows) |
| Instances after routing | 45, fill and decap cells included |
| Detailed-route violations | 0 |
| Flow time | 37 to 43 s wall and 42 to 48 s CPU with 4 threads, 34 s wall under `taskset -c 0,1` |
| Peak memory | 0.6 GB |
| signoff `routed` | pass (both cells as drawn, LVS 104 devices, KLayout DRC clean) |
