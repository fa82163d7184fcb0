# ctrl: pedestal delay too short at ff_hot

The pedestal phase must start only after the reset switch is open, with at least about 1 ns to spare at the fast corner. The delay chain starts from the driven reset_b line, so pedestal cannot rise before reset_b has risen.

## What was seen

The first version had two sg13g2_dlygate4sd3_1 cells in the chain. We ran the scratch transient of giecol_ctrl alone (rst with 1 ns edges, tm changed while rst is low, 30 fF on every control line) at tt, ss_cold, ff_hot, sf_hot and fs_cold. Decoding was correct at every corner, but the time from reset at 10 % and reset_b at 90 % to the first movement of pedestal or pedestal_b was only 0.68 ns at ff_hot (0.81 ns at tt, 1.10 ns at ss_cold).

## Cause

One dlygate4sd3 cell gives only about 0.3 ns at ff_hot. The chain was sized from its typical delay.

## Fix

We put four cells in the chain. The same transient then gave the figures below (pedestal delay from 50 % of reset falling to 50 % of pedestal rising, gap from the later of reset at 10 % and reset_b at 90 % to the first 10 % movement of pedestal or pedestal_b).

| Corner | Two cells, delay (ns) | Two cells, gap (ns) | Four cells, delay (ns) | Four cells, gap (ns) |
|---|---|---|---|---|
| tt | 1.04 | 0.81 | 1.72 | 1.50 |
| ss_cold | 1.43 | 1.10 | 2.31 | 1.98 |
| ff_hot | 0.85 | 0.68 | 1.45 | 1.28 |
| sf_hot | 1.32 | 1.06 | 2.21 | 1.95 |
| fs_cold | 1.21 | 0.92 | 1.96 | 1.67 |

Every decoded output was correct for each code (00, 01, 10, 11, and the changes 01 to 10, 10 to 11, 11 to 01, 01 to 00, 00 to 10) after each rising edge of rst, with rst high and again with rst low, at all five corners. Pedestal falls 0.43 ns (ff_hot) to 0.93 ns (ss_cold) after rst rises.

## With the flow's netlist

The same scratch transient was run on the netlist that the OpenROAD flow gives (note on the control flow), with the codes 01, 10, 11 and 00 loaded in turn, at tt, ss_cold and ff_hot. Every decoded output was correct with rst high and with rst low.

| Corner | Delay (ns) | Gap (ns) |
|---|---|---|
| tt | 1.53 | 1.44 |
| ss_cold | 2.02 | 1.89 |
| ff_hot | 1.31 | 1.23 |

Pedestal now falls 0.24 ns (ff_hot) to 0.56 ns (ss_cold) after rst rises.
