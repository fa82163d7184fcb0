# Benches: mode-flop nodesets after the flow's netlist

The small-signal decks (loop, noise, psrr, ota_loop, cmfb_loop and the model's amplify-phase deck) hold the mode flops of giecol_ctrl by .nodeset, because a DC solution gives the flops no clock edge.

## What was seen

The first `make test` after ip/giecol_ctrl.sp was generated from the flow's netlist stopped every one of those decks at every corner with `.nodeset syntax error`. The row, offset, startup, biasobs, switch and mirror benches, which clock the flops with rst, ran.

## Cause

The nodesets named the nets of the hand-written netlist (xctrl.q0, xctrl.xflop0.net5). The flow's netlist has other flops (sg13g2_dfrbpq_1, Q only) under other names (Xmode_0_DFF_P driving mode_0), so the nodes no longer existed.

## Fix

The decks now set mode_0 and mode_1 and the latch nets net5, net2 and net1 inside Xmode_0_DFF_P and Xmode_1_DFF_P, the same nets of the same latch as before. A test in tests/test_bench_wiring.py reads every xctrl node named in those decks and checks that it is a net of the generated giecol_ctrl or of the kit cell behind the named instance, so a netlist written again with other names fails in pytest. `signoff sim signoff/giecol.toml loop --corner tt` then read op_faults = 0 with both copies in their modes (pm_short_deg 83.8 deg in input-short mode), and noise at ff_hot read 20.45 nV/rtHz, as before the change.

## Second failure: the input-short copy at ss_cold

The next `make test` ran every deck, but the loop bench stopped at ss_cold with one operating-point fault. The input-short copy's mode_0 had resolved to 0 (short_s at 20 uV, input_on_s at 1.08 V), although its nodesets held the slave latch at 1. Only the slave's nets were set, and the transient that finds the operating point starts the clock inverters and the master latch from zero, so the slave was open to the master while the clock nets settled and took the master's value at -20 C.

The nodesets now give the whole flop a consistent state with rst low: clkneg at vdd, clkpos at 0, and the master latch (Db, net6, net4) holding the same bit as the slave, as after a real clock edge with D equal to Q. `signoff sim signoff/giecol.toml loop --corner ss_cold` then read op_faults = 0 and pm_short_deg 87.6 deg, and the ota_loop, cmfb_loop, noise and model benches ran at ss_cold.
