# Open-loop gain and the row gain

## What was seen

The first cut of the OTA read a row gain of 3.863 at tt against the 3.96 to 4.02 of the typical function row, and the loop bench gave 44.6 dB of OTA gain with its loads. The gain error is 1/(A beta) with beta near 0.17, so the row needs an average A of about 600 over the swing.

## Cause

Only the NMOS side mattered. At the 0.275 V output floor the PMOS side (source and cascode) showed 4 to 6 Mohm, the NMOS side 100 kohm. M2 was 48u/0.18u and sat at the edge of saturation (VDS 0.134 V), with 5.5 kohm of output resistance, and the 96u/0.5u cascode had a gm/gds of only 18 with 0.14 V across it. Two NMOS devices stacked in 0.275 V leave each about 0.14 V, which is near VDSAT even in weak inversion.

## What was tried

Each step was run as the row bench (and the loop bench) at tt on a scratch copy of the blocks.

| Step | Row gain at tt | OTA gain |
|---|---|---|
| first cut | 3.863 | 44.6 dB |
| cascode 288u/1.5u | | 48.2 dB |
| M1 and M2 30u/0.5u, shifter 1000u at 5 uA | 3.940 | 52.4 dB |
| M1 and M2 60u/1u, shifter 2000u | 3.944 | 52.8 dB |
| cascode 576u/3u | 3.958 | |
| CMFB balance fixed, common mode back at 0.4 V | 3.963 | |
| pair 64u/0.25u a finger | 3.971 | 58.3 dB |
| cascode 384u/2u, for the reset-phase margin | 3.967 | 57.1 dB |

Wider mirror devices (120u/1u and 120u/2u) lowered VD and made it worse.

## Fix

The last line is the design. The short pair trades flicker noise and area for gm and a lower Cp, which raises beta. The long cascode and the L=1u mirror devices carry most of the gain. The 66 dB stretch row stays out of reach with this output stack, and the reset-phase and CM phase margins fell. Both were won back later without touching the gain path (see the notes on the reset-phase margin and on the CMFB balance).

## With the larger pair

The noise work lowered beta to about 0.147 (pair gate 1.4 pF a side) and doubled the current, so the row needs an OTA gain near 57 dB at the 0.275 V end, and M4 at the first cut's size ran at twice its current density. Each step was the row bench at tt, sf_hot and fs_cold, run with `signoff sim` on a scratch configuration.

| Step | Gain at tt | sf_hot | fs_cold |
|---|---|---|---|
| M1 and M2 120u/2u, M4 384u/2u | 3.927 | | |
| M1 and M2 at the first cut's density (2 x 60u/1u), M4 768u/2u | 3.957 | 3.942 | 3.954 |
| M4 1152u/3u, companion lowered | 3.951 | 3.936 | 3.955 |
| M4 1536u/2u | 3.963 | 3.949 | 3.966 |

At the 0.275 V end M2 sits at or just inside its VDSAT, so its drain conductance (about 0.2 mS an instance at tt) sets how much the cascode must multiply. A wider M4 runs deeper in weak inversion, with a lower VGS4, which lifts VD2 by about 20 mV and gives both M2 and M4 more room; a longer M4 alone did not help, because the lower companion voltage tried with it put M2 further into triode. The design keeps M4 at 1536u/2u, and the loop bench reads a0_db of 55.6 to 59.8 dB over the five corners (`signoff sim`).

## Cascode room and the gain after the mirror rework

The review found the PMOS output cascode 63 mV inside its VDSAT at sf_hot with outp at 0.525 V, because 0.22 V of source resistor, the source and the cascode did not fit in 1.08 - 0.525 V. The output source resistor went from 1.3 to 1 kohm (rppd 2u/7.2u, 0.17 V), the vcmfb diode's resistor with it, and the vbc resistor from 44 to 27 kohm, which raises vbc by about 30 mV and splits the room between source and cascode. dcop (`signoff sim signoff/giecol.toml dcop --corner sf_hot`) then reads the cascode 6 mV and the source 32 mV above their VDSAT at sf_hot, against -63 and +54 mV before. The row gain at sf_hot moved by only +0.004, so the PMOS side was not what limited it.

The mirror rework (note on the mirror rows) lifted VD2 at the hot corners to about 185 mV, which leaves M4 46 to 48 mV inside its VDSAT with its output at 0.275 V. The row gain still rose, because M2 at L = 1.2 um has more output resistance and now sits at or above its VDSAT. Final design on the extracted core (`signoff sim signoff/giecol.toml row loop --corner C`):

| Corner | Row gain | a0_db, worst point | abeta_db, swing end | abeta_balanced_db |
|---|---|---|---|---|
| tt | 3.9674 | 58.1 | 40.35 | 41.8 |
| ss_cold | 3.9746 | 61.2 | 43.75 | 43.9 |
| ff_hot | 3.9528 | 52.4 | 34.25 | 39.7 |
| sf_hot | 3.9525 | 50.9 | 33.42 | 40.0 |
| fs_cold | 3.9732 | 60.6 | 43.08 | 43.3 |

A0 of 57 dB at every corner was not reached. At ff_hot and sf_hot the swing ends lose about 6 dB against the balanced point, because M4 sits in triode at the 0.275 V end, and the swing-end loop gain row stays missed at 33.4 dB. The stretch row (66 dB) is further off.
