# Over-range recovery

## What was seen

The new overrange_memory row (at most 0.5 mV at every corner) misses on the present OTA. With a 200 ns reset after a clipped row, the next row's black level and row sample moved against the same row after a dark one by up to 11.5 mV at tt, 53.9 mV at sf_hot and 1.7 mV at fs_cold (`signoff sim signoff/giecol.toml memory --corner C -j 1`, bench note on the memory bench). The worst step was -1 V at tt and +1 V at sf_hot and fs_cold, and -0.4 V left three to four times as much as +0.4 V at tt and sf_hot.

## Cause

When the output clips, one mirror's VD falls and its companion follower pulls the cascode gate (vca or vcb) down with it. From a resting level near 0.33 V the gates fell to 171 mV at tt and 110 mV at sf_hot. Only the companion's bias source, about 5 uA, charges the gate back, and M4's gate is about 20 pF, so the gate is still 50 mV (tt) to 148 mV (sf_hot) low when the next reset releases. The OTA's offset at release, which Cin stores, then carries the unrecovered cascode, and the error stays through the row.

## Fix

The cascode gate is pulled down by the companion M5, a PMOS follower, and pulled up only by its bias source, so its recovery is a slew of that current into M4's gate followed by a tail with a time constant of the gate over gm5. Both shrink with the ratio of current to gate. We changed three things in the OTA:

- The companion and its bias source run at six times the first current (about 30 uA a side, XMS5 216u/2u) and M5 at six times its width (2880u/0.35u), so VSG5, VD2 and the well's forward bias stay where they were.
- M4 went from 1536u to 1224u at L = 2 um, which cuts its gate by a fifth and raises VGS4 by a few millivolts.
- Nothing else was added to the gate node. A clamp on the gate was not used, because the gate's resting level moves from 0.31 V (ff_hot) to 0.41 V (ss_cold) and a clamp set below the lowest would have had to track it.

Runs of the memory bench on the way (`signoff sim signoff/giecol.toml memory --corner C`, worst over the clipped runs):

| Step | Netlist | tt | ff_hot | sf_hot |
|---|---|---|---|---|
| first design | extracted core | 11.53 mV | | 53.90 mV |
| companion four times, M4 1536u | extracted core | 0.38 mV | 0.56 mV | 0.49 mV |
| companion five times, M4 1536u | extracted core | 0.30 mV | 0.44 mV | 0.20 mV |
| companion five times, mirror devices at 42u/1.2u | extracted core | 0.43 mV | 0.75 mV | 0.35 mV |
| the same with M4 at 1224u | schematic | 0.15 mV | 0.27 mV | |
| companion six times and M4 at 1224u | schematic | 0.11 mV | 0.20 mV | |

The mirror devices at L = 1.2 um (for noise, see the note on input-referred noise) slowed the recovery again, so the last step took both levers. The extraction reads the over-range error about 1.5 to 2 times higher than the schematic, which is why the schematic figures alone were not taken as the answer.

## Result

Final design, `signoff sim signoff/giecol.toml memory --corner tt,ss_cold,ff_hot,sf_hot,fs_cold -j 6` on the extracted core:

| Corner | overrange_mv | reset_mv | gate_clip_low_mv | gate_dark_low_mv | up1000_gate_gap_mv |
|---|---|---|---|---|---|
| tt | 0.191 | 0.031 | 201 | 362 | 4.5 |
| ss_cold | 0.129 | 0.020 | 287 | 406 | 3.7 |
| ff_hot | 0.307 | 0.048 | 93 | 313 | 5.4 |
| sf_hot | 0.132 | 0.050 | 129 | 361 | 7.6 |
| fs_cold | 0.210 | 0.073 | 266 | 353 | 2.6 |

Both rows are met at every corner. The cost is about 50 uA of supply at typical, about 5,000 um2 of companion in the VD wells, and a pole pair of the shifter loop that moved down to 31 to 47 MHz with Q near 0.6, because M5's gate sits on VD (note on the Q of the shifter loop).
