# Routed test block

signoff's `routed` check needs a placed and routed block that uses every row cell as it is drawn. This folder holds that block as an OpenROAD-flow-scripts design on the ihp-sg13g2 platform. The netlist (`odds_block.v`) has two lines fed by one sg13g2_buf_1 input buffer. The core-supply line is four odds_delay_1 slices ending in an sg13g2_dfrbp_1 flip-flop (output `dout`). The test-supply line is three odds_tdelay_1 slices, abutted in one row under a VDDT stripe, ending in the sampling flip-flop odds_sample_1 (outputs `tout` and `tout_n`). The divider slice odds_tff_1 toggles on every rising `clk` (outputs `div` and `div_n`), and its 90 degree stage odds_dffn_1 takes `div` on every falling `clk` (outputs `quarter` and `quarter_n`). Both are cleared by `rst_n`. Two odds_endtap instances and one odds_fill_1 complete the set. The netlist is given to the flow as written (SYNTH_NETLIST_FILES), so Yosys only copies it.

`make block` runs the flow into `build/block/orfs` and copies the results to `build/block/6_final.odb` and `build/block/6_final.gds`, which signoff reads. Each run starts from an empty work folder, because the flow decides what to redo from file times alone. `tests/test_block.py` reads the ODB and checks that every row cell listed in `signoff/odds.toml` is placed, that each slice has a free site on both sides unless it is joined to its neighbour by abutment, that every VDDT pin is on net VDDT with a VDDT block pin, and that the test-supply slices are FIXED.

## Files

| File | Contents |
|---|---|
| `config.mk` | design config, passed to the flow as DESIGN_CONFIG |
| `block.mk` | the `block` target, included from the top Makefile |
| `odds_block.v` | structural netlist |
| `constraint.sdc` | 5 ns clock on `clk`, 20 % I/O delays |
| `keep_slices.tcl` | PRE_FLOORPLAN_TCL: global connections and dont_touch on the slices |
| `test_supply.tcl` | POST_FLOORPLAN_TCL: the test-supply row, FIXED |
| `tracks.tcl` | MAKE_TRACKS: routing tracks |
| `padding.tcl` | placement padding, sourced before every step that places cells |
| `pdn.tcl` | PDN_TCL: the power grid, VDDT included |
| `placement.py` | writes the instances of an ODB, their pins' nets and the block's nets as JSON, under `openroad -python` |

## How the flow is adapted

Our Liberty goes in ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, because the platform ignores ADDITIONAL_LIBS. The LEF comes from `lef/` and the GDS from `build/gds/`. The variables BLOCK_TYP_LIB, BLOCK_SLOW_LIB and BLOCK_LEFS of `block.mk` name other Liberty and LEF files if needed.

The flow removes buffers and dead logic before placement, and without `keep_slices.tcl` the global placer's remove_buffers deleted all four delay slices. The hook therefore sets every ODDS instance without a clock pin, and its nets, dont_touch. Clocked slices stay free, because CTS must reconnect their clock pins, and their outputs must drive block ports so that they are not removed as dead logic. The hook needs a Liberty cell for every ODDS instance in the netlist.

The platform's tracks miss the slices' Metal2 tracks, so `tracks.tcl` puts horizontal tracks every 0.42 um from y = 0.21 um and vertical tracks every 0.48 um on Metal1 to Metal5. A row is 9 horizontal pitches high, so the tracks match in mirrored rows too. For this to hold, the core must start on a multiple of 3.78 um in y (the floorplan snaps it there anyway) and of 0.48 um in x.

A slice's line pins touch its sides, so `padding.tcl` gives every `odds_*` master one site of padding on each side. FIXED slices that abut each other are padded on their outer sides only. The padding lives only in the running tool, so the file is sourced again before global placement, resizing, detailed placement, CTS and global routing.

## Test supply

The flow builds the power grid (step 2_4) before global placement (3_3), so a placed test-supply slice would never get a stripe over its Metal3 VDDT strap. `test_supply.tcl` runs after the floorplan exists. It finds every instance with a VDDT power pin, orders them along the line (each Y drives the next A), and places them abutted and FIXED in row TEST_SUPPLY_ROW, centred on x = TEST_SUPPLY_X and snapped to the sites. With the values in `config.mk` (row 2, 15.60 um) the line sits in ROW_2 (R0) from x = 12.00 um to 19.20 um. The nets inside the line are joined by abutment, without any wire. Left to the routers, such nets were reported unrouted in one run and given a 25 um detour in another, so the hook marks them special and both routers leave them alone.

The platform grid needs a TopMetal2 ring and a 75.6 um strap pitch, which do not fit a block this small. `pdn.tcl` keeps the Metal1 rails, makes VDDT a secondary supply of the core domain, and adds TopMetal1 stripes in groups of VDD, VSS and VDDT that also serve as the block pins. A VDDT stripe added on its own was dropped by pdngen when it came 3.1 um from a VSS stripe and kept at 3.6 um, so it could not go into the 5.16 um between two VDD/VSS pairs. The grouped stripes keep the TopMetal1 spacing instead. The group is shifted so that its VDDT stripe is centred on TEST_SUPPLY_X and the next group's VDDT stripe falls beyond the core.

| Stripe (TopMetal1, 1.80 um wide) | x in this block (um) |
|---|---|
| VDD | 7.50 to 9.30, 18.30 to 20.10 |
| VSS | 11.10 to 12.90, 21.90 to 23.70 |
| VDDT | 14.70 to 16.50 |

pdngen trimmed away a Metal3 VDDT stripe of its own that met nothing but the slices' pins. So `pdn.tcl` first covers the slices' straps with a VDDT special wire of exactly their size (Metal3, y = 13.85 to 14.29 um here), and pdngen then drops a via stack from the VDDT stripe onto that wire. The VDD and VSS vias land on the Metal1 rails at the row edges, clear of the strap.

## Results

With odds_dffn_1 added, five rows no longer held the cells and their padding: CTS's detailed placement could not place odds_sample_1 and the kit flip-flop (DPL-0036). The core therefore has a sixth row. These figures are from `make build/block/6_final.odb` and `signoff run signoff/odds.toml --only routed` on the tree of ef2cff5 with six rows, on this machine's 8 cores.

| Item | Value |
|---|---|
| Die, core | 30.72 x 30.24 um, 21.12 x 22.68 um (6 rows) |
| Detailed-route violations | 0 after the first iteration |
| Peak memory of a flow step | 0.6 GB |
| signoff `routed` | pass, 9 of 9 items (every row cell as drawn, LVS and KLayout DRC clean) |

An earlier run with the test-supply line and a kit flip-flop in place of odds_sample_1 took 67 s wall and 68 s CPU under `taskset -c 0,1` with BLOCK_THREADS=2, while other jobs kept the load average at 4 to 5. The block before the test-supply line took 57 s wall and 61 s CPU at a load average near 1.
