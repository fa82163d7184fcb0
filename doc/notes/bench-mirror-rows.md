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

## Attempts with the faithful extraction and slow passives at fs_cold

With the kit's pre_layout default and wcs passives at fs_cold, the landed design missed the output common-mode row at fs_cold (25.4 mV against 20) because of the mirror ratio there, so the mirror was reworked first. Every step below is `signoff sim signoff/giecol.toml dcop --corner C` and the row bench at the five corners, on the schematic unless it says so. dcop is a DC bench, and it reads the same on the schematic and on the extraction to the printed digits.

| Step | VD, fs_cold to sf_hot | mirror_ratio | mirror_vd_match | Row bench |
|---|---|---|---|---|
| landed: M1, M2 2 x 60u/1u | 77.0 to 213.4 mV | 0.956 to 1.125 | 54.4 mV | fs_cold settles in 179 ns |
| shifter bias halved | 90.0 to 234.5 mV | 0.957 to 1.083 | 58.5 mV | fs_cold settles in 223 ns, so dropped |
| M1, M2 2 x 42u/1u | 101.8 to 248.6 mV | 0.959 to 1.070 | 61.6 mV | tt gain 3.968 |
| M1, M2 2 x 30u/1u | 127.8 to 284.3 mV | 0.960 to 1.047 | 71.3 mV | sf_hot gain 3.944, settles in 206 ns |
| 2 x 42u/1u, M4 1020u | 101.8 to 248.6 mV | 0.947 to 1.059 | 76.6 mV | tt gain 3.964 |
| final: 2 x 42u/1.2u, M4 1224u, companion six times | 105.8 to 256.4 mV | 0.956 to 1.061 | 71.6 mV | all rows met on the extraction |

The final design lifts VD by 29 mV at fs_cold and 43 mV at sf_hot, which takes M1 from 46 to 29 mV inside its VDSAT at fs_cold and the mirror ratio there from 1.125 to 1.061. That, with the common-mode loop's higher DC gain, brings the output common mode at fs_cold to 13.7 mV (note on the CMFB balance).

What limits each row:

- VD2 = VD + VSG5 - VGS4, and VD = VGS1 - VSG3, so VD2 = (VGS1 - VGS4) + (VSG5 - VSG3) holds only like-device differences and hardly follows the N/P skew (143 to 185 mV on the final design), while VD carries VGS1 - VSG3 in full (106 to 256 mV). VD - VD2 therefore spans about 115 mV from fs_cold to sf_hot whatever the sizes, and no centring fits it within 30 mV each way. mirror_vd_match stays missed. Lifting VD to mend the ratio at fs_cold widened the miss at sf_hot from 54 to 72 mV.
- The mirror ratio follows VD - VD2 through M2's drain conductance at sf_hot (0.956) and M1's triode at fs_cold (1.061). Narrower mirror devices lift VD further (1.047 at fs_cold with 2 x 30u/1u), but VD2 rises with VD, M4 falls deeper into triode at the 0.275 V end and the sf_hot gain and settling suffer, so the ratio row stays missed at both skewed corners.
- The loop gain at the swing ends is set by M2 and M4 sharing 0.275 V (0.31 V of PSP VDSAT between them at sf_hot) and by the PMOS cascode at the 0.525 V end. The final design gives the cascode its VDSAT at sf_hot (note on the gain budget), but M4 sits 46 mV inside its VDSAT there, and swing_end_loop_gain stays missed.

An amplifier that servos VD2 to VD (a regulated cascode) would meet both VD rows, but the cascode gate would then no longer come from a companion follower, which the technique requires.
