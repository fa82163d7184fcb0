# ctrl: giecol_ctrl through the stock OpenROAD flow

giecol_ctrl goes through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) with the settings in `flow/`, and `scripts/ctrl_netlist.py` writes `ip/giecol_ctrl.sp` from the flow's final netlist. `make ctrl` does both in `build/flow`. The `flow` bench of `signoff/giecol.toml` runs the same flow in its own run folder and prints the routing and DRC violations and the worst slack at the slow and fast corners with the 5 % derate.

The first runs of the flow (`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow finish drc`, as `giecol/flow.py` now runs it) stopped four times, and the first complete run reported 15 DRC markers. Each problem, its cause and its fix are below.

## Netlist not read

OpenROAD stopped in `link_design` with the message `stoi`. Its Verilog reader takes the `dont_touch` attribute as an integer, and the RTL gave `dont_touch = "true"` on the delay cells and line drivers. With `dont_touch = 1` in `rtl/giecol_ctrl.sv` the 16 cells are read and marked dont_touch, so buffer removal and repair keep them as instantiated.

## Kept cells without supplies

`global_connect` skips dont_touch instances (ODB-0383), which left the 16 kept cells without VDD and VSS in the database. `flow/connect_kept.tcl`, run before the power grid, clears the mark, connects every supply pin and sets the mark again. A scratch OpenROAD script over `6_final.odb` then found no supply pin unconnected.

## Power grid on a small core

With 30 % utilisation the core was 33 um wide, and the platform's grid stopped with PDN-0185 because its TopMetal1 and TopMetal2 straps start 13.6 um into the core. The die is now fixed at 95.04 by 94.5 um with a core of 60.48 um square, a cell utilisation of about 10 %.

## Clock tree through the drivers

rst clocks the two mode flops and also drives the reset_b driver directly and the reset driver through one inverter. `repair_clock_inverters` tried to clone that inverter for each load and stopped with ODB-0370 on the kept driver. With the inverter kept, the tree builder followed rst through every inverter and buffer, into the reset lines and the pedestal chain, and crashed (signal 11). A `set_sense -stop_propagation` on the loads of rst did not stop either tool. `flow/pre_cts.tcl` now keeps the cells that rst feeds and tells the tree builder to skip the net rst. Two flops need no tree, and the clock reaches them over the routed net.

## Density markers

The flow's KLayout DRC gave 15 markers, and every one is a chip-level rule of the kit (global density of Activ, GatPoly, Metal1 to Metal5 and both top metals, and coverage of any 800 by 800 um window), flagged on the whole die outline. Activ, GatPoly and top-metal density cannot be reached inside a 95 um block by the flow's metal fill. They are settled with the chip's fill, and signoff's help on block decks lists them as an option (`decks.density`, run after fill). The flow script counts them apart and prints them by rule. The violations figure is the detailed router's violations plus the markers of every other rule, which is zero.

## Result

`signoff sim signoff/giecol.toml flow --corner tt` on the settings as committed:

| Figure | Value |
|---|---|
| violations (routing and DRC, density rules apart) | 0 |
| worst slack, slow corner (1.08 V, 125 C) | 1.64 ns |
| worst slack, fast corner (1.32 V, -40 C) | 1.85 ns |
| density markers, not counted | 15 |
| wall time of the flow | 38 s |

At both corners the worse check is the setup of tm0 at the mode flop, against the 2 ns window before the rising edge of rst. Hold has 2.13 ns (slow) and 2.04 ns (fast).

`make test` runs the flow twice, once for the check that the committed `ip/giecol_ctrl.sp` is what the generator writes from this run's netlist (`make ctrl-check`) and once in the `flow` bench, about 38 s each on this machine.
