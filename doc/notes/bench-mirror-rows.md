# Mirror rows

The level-shifted mirror is judged by what it must deliver, not by VDS against VDSAT device by device. The project rows on it are:

| Row | Figure | Limit | Bench |
|---|---|---|---|
| mirror_vd | VD, the worse of the two swing ends | 50 to 350 mV | dcop |
| mirror_ratio | I(M2)/I(M1), output held at 0.275 V and at 0.525 V, the one further from 1 | 0.97 to 1.03 | dcop |
| mirror_vd_match | the larger of \|VD - VD2\| at the two swing ends | at most 30 mV | dcop |
| pmos_well_forward_bias | the largest forward bias of a PMOS source or drain to its n-well | at most 300 mV | dcop |
| swing_end_loop_gain | DC loop gain A beta in the amplify phase, the lower of the two swing ends | at least 40 dB | loop |
| mirror_local_q | Q of the shifter loop (see the note on the Q of the shifter loop) | at most 0.7 | mirror |

## What the old rows missed

- `mirror_m4_headroom` and `mirror_m2_headroom` asked for 40 mV and 0 mV above PSP's VDSAT for the cascode M4 and the output device M2 with their output at 0.275 V. M2 and M4 share that 0.275 V, and at the mirror's current each needs about 0.14 V of VDSAT at ff_hot and sf_hot, so no sizing meets both. What those rows stood for is the loop gain at the end of the swing, which is now `swing_end_loop_gain`.
- `mirror_m1_headroom` judged M1 alone. With VD = VGS1 - VSG3 near 0.13 V, M1 sits a few millivolts inside triode at tt. That is harmless as long as M2 sees the same drain voltage, so the mirror is now judged by its ratio and by VD against VD2 at both swing ends.
- Nothing bounded the shifter and companion wells, which sit on VD, below their sources.

dcop still prints the VDSAT margins of M1, M2, M4, the tail, the output sources and their cascodes as plain figures with no row.

## How the figures are made

dcop holds the summing nodes at 0.4 V and solves the operating point twice, with mirror b's output (outn) at 0.275 V and then at 0.525 V. It reads VD, VD2 and the ratio of mirror b from both raw files. For the wells it flattens the run's own netlist (the deck and the cells that signoff hands it), finds every sg13_lv_pmos, and takes max(V(drain), V(source)) - V(well) from the node voltages. A device with its well on its source therefore reads zero from its node voltages and is not skipped by name. The device with the largest bias is named in the bench's log. Since the OTA can be simulated as its extraction, dcop finds M1B, M2B and the other devices it reads by their nets (see the note on benches on the extracted core).

The loop gain at the swing ends is Tian's loop gain read on its plateau, far below the OTA's dominant pole (about 200 kHz) and above the low-frequency corner of the feedback. That corner is not only the bleed's (below 1 Hz). At ff_hot T still leads by 34 degrees at 100 Hz and reads about 1.7 dB below its plateau, which puts the corner near 70 Hz. Leakage of the off switches and junctions on the summing nodes is the likely path; it was not traced further. The post script therefore reads |T| where its phase falls through zero, and stops if |T| moves by more than 0.5 dB over the decade around that point.

## What was seen on the present design

`signoff sim signoff/giecol.toml dcop --corner C`:

| Corner | vd_mv | vd_vd2_mv | mirror_ratio | well_forward_mv | largest bias |
|---|---|---|---|---|---|
| tt | 134.1 | 21.8 | 1.023 | 265.0 | xo.xm5b, output at 0.525 V |
| ss_cold | 114.6 | 27.7 | 1.032 | 334.5 | xo.xm5a, outn at 0.275 V |
| ff_hot | 164.4 | 8.8 | 1.008 | 179.8 | xo.xm5a |
| sf_hot | 202.3 | 35.6 | 0.971 | 195.7 | xo.xm5b |
| fs_cold | 74.7 | 63.7 | 1.150 | 316.6 | xo.xm5b |

`signoff sim signoff/giecol.toml loop --corner C`, DC loop gain:

| Corner | abeta_db, swing ends | abeta_balanced_db | a0_db, worst point |
|---|---|---|---|
| tt | 41.05 | 41.60 | 56.4 |
| ss_cold | 43.31 | 43.36 | 58.6 |
| ff_hot | 36.90 | 39.69 | 52.5 |
| sf_hot | 36.34 | 39.86 | 51.7 |
| fs_cold | 41.86 | 42.06 | 57.2 |

Misses:

- `mirror_ratio` at ss_cold (1.032) and fs_cold (1.150). VD falls to 75 mV at fs_cold, M1 leaves saturation while M2 does not, and the ratio follows.
- `mirror_vd_match` at sf_hot (35.6 mV) and fs_cold (63.7 mV). The companion sets VD2 from like-device differences, but M1's VGS moves with VD at the skewed corners and VD2 does not follow it.
- `swing_end_loop_gain` at ff_hot (36.9 dB) and sf_hot (36.3 dB). These are the corners where dcop reads the cascode M4 about 32 mV inside its VDSAT with its output at 0.275 V, and they miss at the balanced point too (39.7 and 39.9 dB). At the swing end A beta drops by about 3.5 dB against the balanced point.
- `pmos_well_forward_bias` at ss_cold (335 mV) and fs_cold (317 mV). The companions XM5A and XM5B have the largest bias, their wells on VD with their sources about 0.3 V higher.

The fixes are in the OTA. Sizing M1 and M2 for VGS1 above VSG3 first keeps VD up at fs_cold. Moving the shifter and companion wells onto their sources removes the forward bias and raises VSG3 and VSG5, which the VD window then has to absorb.
