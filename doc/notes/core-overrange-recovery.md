# Over-range recovery misses its row

## What was seen

The new overrange_memory row (at most 0.5 mV at every corner) misses on the present OTA. With a 200 ns reset after a clipped row, the next row's black level and row sample moved against the same row after a dark one by up to 11.5 mV at tt, 53.9 mV at sf_hot and 1.7 mV at fs_cold (`signoff sim signoff/giecol.toml memory --corner C -j 1`, bench note on the memory bench). The worst step was -1 V at tt and +1 V at sf_hot and fs_cold, and -0.4 V left three to four times as much as +0.4 V at tt and sf_hot.

## Cause

When the output clips, one mirror's VD falls and its companion follower pulls the cascode gate (vca or vcb) down with it. From a resting level near 0.33 V the gates fell to 171 mV at tt and 110 mV at sf_hot. Only the companion's bias source, about 5 uA, charges the gate back, and M4's gate is about 20 pF, so the gate is still 50 mV (tt) to 148 mV (sf_hot) low when the next reset releases. The OTA's offset at release, which Cin stores, then carries the unrecovered cascode, and the error stays through the row.

## Fix

The OTA is being redesigned so that the cascode gate recovers within a 200 ns reset (companion current, a smaller M4 gate, or a clamp that keeps the gate from collapsing). The bench prints the lowest gate voltage and the gate's distance from its dark level at the second release, to guide that work. The circuit was not changed here, and the row stays failing until the redesign lands.
