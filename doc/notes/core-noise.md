# Input-referred noise

## What was seen

The noise bench (.noise in the amplify phase, source resistors noiseless) gave 49.7 nV/rtHz at 100 kHz at tt on the first cut of the OTA, and 25 to 31 nV/rtHz over the five corners on the reworked one (full run), against 15.

## Cause

The per-device listing at 100 kHz puts flicker noise on top for every device in the signal path. On the first cut at tt, the mirror devices M1 and M2 (8.6 um2 each) gave 71 % of the output noise power, the output sources 16 % and the pair 13 %. Even the pair alone, at 90 um2 a side, was 18 nV/rtHz closed loop.

We measured the gate-referred noise of single devices at 70 uA and 100 kHz at tt (a scratch bench, fingers of 5 um):

| Device | W/L | Area | Gate-referred noise |
|---|---|---|---|
| PMOS | 20u/0.5u | 10 um2 | 27.6 nV/rtHz |
| PMOS | 320u/0.5u | 160 um2 | 6.7 nV/rtHz |
| PMOS | 320u/2u | 640 um2 | 5.5 nV/rtHz |
| NMOS | 320u/1u | 320 um2 | 3.3 nV/rtHz |

The flicker corner of the PMOS devices lies well above 100 kHz at sizes that the summing node can carry.

## Attempt 1

The reworked OTA traded pair area for gm and a lower Cp, because the gain rows needed it. The noise bench's per-device listing at tt from the clean-clone CI run of the landing with the reset-phase compensation (27.7 nV/rtHz) split the output noise power as the pair 40 %, the PMOS output sources 27 %, M2 15 % and M1 14 %, each over 90 % flicker. The supply current was 0.548 mA (row bench, tt).

## How the attempts were run

With the larger pair of attempt 2 the noise, loop and supply-rejection decks no longer reached an operating point. Their 1 kohm transient bleed across each Cf puts the OTA in unity feedback up to about 20 MHz during the operating-point transient, and with gm1 near 4.5 mS a side and the first cut's mirror poles that loop oscillated (vda swung between 0.08 and 0.29 V in a 6 us scratch transient at tt). `signoff sim signoff/giecol.toml noise --corner tt` stopped with `op_faults = 2`.

The noise and loop figures of attempt 2 and of the steps towards attempt 3 therefore come from scratch copies of those two decks (under build/, not committed) that differ in three lines: the bleed is 100 kohm in the transient (still 1 Tohm and noiseless in the small-signal analyses), the operating-point transient runs 3 us instead of 2 us, and the summing-node check allows 30 mV instead of 10 mV. They were run with `signoff sim` on a scratch configuration that points at them, one bench and one corner per run. The final design of attempt 3 reaches its operating point in the project's decks at the five corners (`op_faults = 0`), and its noise and loop figures below are from `signoff sim signoff/giecol.toml noise --corner CORNER` and `... loop --corner CORNER`; at tt they equal the scratch copies' to the printed digits.

The listing was grouped per device as pair (XMPA*, XMPB*), M1, M2, output sources (XMOA*, XMOB*) and other (shifters, companions, their bias sources, cascodes, source resistors, switches, CMFB and bias). The shares are of the output noise power at 100 kHz.

## Attempt 2

| Block | Size |
|---|---|
| tail | 672u/0.5u, 168 fingers of the vbp unit, 346 uA at tt |
| pair | 4 + 4 instances of 384u/0.25u (384 um2 a side) |
| M1, M2 | 2 instances of 60u/2u each |
| shifter, companion | as attempt 1, 1.5 pF at VD |
| output sources | 4 instances of 40u/1u a side on a 1.3 kohm rppd (0.22 V), cascode 320u/0.5u |
| CMFB diode | 16u/1u on 13 kohm, cascode from vbc; vbc diode on 44 kohm |

| Figure | tt | ff_hot |
|---|---|---|
| vn_in_nv | 15.56 | 21.89 |
| pair | 43.7 % | 48.5 % |
| M1 | 12.0 % | 10.1 % |
| M2 | 13.9 % | 11.7 % |
| output sources | 8.8 % | 8.6 % |
| other | 21.6 % | 21.0 % |

The supply current was 0.883 mA (row bench, tt). The same run read a gain of 3.927 at tt, below the function row, and this cut was not taken further. Variants of the pair on the same cut, each one noise run at ff_hot, show that its area moves little at ff_hot: 1536u/0.25u a side 21.9, 768u/0.5u 20.8, 512u/0.5u 20.5, 1024u/0.25u 20.4, 384u/0.5u 20.9 and 384u/1u 25.6 nV/rtHz.

## Attempt 3

| Block | Size |
|---|---|
| tail | 672u/0.5u, 346 uA at tt |
| pair | 4 + 4 instances of 256u/0.25u (256 um2 a side) |
| M1, M2 | 2 instances of 60u/1u each, the first cut's density at twice its current |
| shifter | 2000u/0.5u on 16u/2u (about 2.5 uA), well on VD; 4 pF from VD to the mirror gate |
| companion | 480u/0.35u on 36u/2u (about 5 uA), well on VD |
| cascode M4 | 1536u/2u |
| output sources | 4 instances of 40u/0.5u a side on 1.3 kohm, cascode 320u/0.5u |
| CMFB | diode 16u/0.5u on 13.1 kohm bypassed by 2 pF, 2 pF feedforward from each output |
| reset-phase load | 25 pF a side, held at vcm between resets |

| Figure | tt | ff_hot |
|---|---|---|
| vn_in_nv | 17.31 | 22.46 |
| pair | 41.1 % | 44.2 % |
| M1 | 16.2 % | 13.9 % |
| M2 | 18.0 % | 15.5 % |
| output sources | 9.3 % | 9.2 % |
| other | 15.3 % | 17.1 % |

The supply current was 0.887 mA (row bench, tt). The noise reads 17.31 (tt), 14.79 (ss_cold), 22.46 (ff_hot), 19.77 (sf_hot) and 16.07 nV/rtHz (fs_cold), and every other row is met (table below). Attempt 2 and the cuts after it with 120u/2u mirror devices read 20.4 to 21.9 nV/rtHz at ff_hot against 22.5, but they read a gain of 3.927 to 3.934 at tt on the row bench and a local-loop Q of 0.83 at sf_hot on the mirror bench; the notes on the gain budget, the shifter headroom, the reset-phase margin and the CMFB balance give the steps.

Every row of the final design, each from `signoff sim signoff/giecol.toml BENCH --corner CORNER` (offset with `--samples 30`), worst over the corners run:

| Row | Limit | Figure | Where | Bench |
|---|---|---|---|---|
| settling | at most 250 ns | 140.1 ns | sf_hot | row |
| function at tt | 3.96 to 4.02 | 3.9619 | tt | row |
| function | 3.92 to 4.04 | 3.9480 to 3.9706 | sf_hot, ss_cold | row |
| output common mode | at most 20 mV | 19.25 mV | fs_cold | row |
| supply current | at most 1.0 mA | 0.887 mA | tt | row |
| noise at 100 kHz | at most 15 nV/rtHz | 22.46 nV/rtHz | ff_hot | noise |
| phase margin | at least 60 deg | 90.3 deg | ff_hot | loop |
| gain margin | at least 10 dB | 17.9 dB | ss_cold | loop |
| reset-phase margin | at least 45 deg | 77.4 deg | ff_hot | loop |
| CM loop margin | at least 45 deg | 54.3 deg | ff_hot | loop |
| input-short margin | at least 60 deg | 83.6 deg | ff_hot | loop |
| open-loop gain (stretch) | at least 66 dB | 55.6 dB | sf_hot | loop |
| local shifter loop Q | at most 0.7 | 0 | every corner | mirror |
| tail headroom | at least 0 mV | 140.1 mV | ss_cold | dcop |
| start-up | at most 10 us | 0.38 us | ff_hot | startup |
| bus against vbp | at most 20 mV | 0.86 mV | ss_cold | biasobs |
| bus against VD | at most 30 mV | 4.61 mV | ss_cold | biasobs |
| vbp kick | at most 5 mV | 2.16 mV | fs_cold | biasobs |
| reset switch resistance | at most 500 ohm | 398 ohm | ss_cold | switch |
| summing-node leakage | at most 200 pA | 45.6 pA | ff_hot | switch |
| output offset, sigma | at most 3 mV | 0.51 mV | tt, 30 samples | offset |
| bus against output offset | at most 1 mV | 0.86 mV | tt, sample 17 | offset |

The mirror rows of the dcop bench stay where the first cut had them: VD 77 mV and a mirror ratio of 1.117 at fs_cold, M4's VDS minus VDSAT -18 mV at sf_hot. The mirror bench's Q is read through the shifter path only (note on the shifter headroom). The supply-rejection deck was not run.

## Why the row at ff_hot is out of reach

The input-referred spectrum of attempt 3 has three parts, fitted to its values at 1 kHz, 10 kHz, 100 kHz and 1 MHz: a part that falls as 1/f in amplitude, flicker (1/sqrt(f)) and a white floor. At 100 kHz they are:

| Part | tt | ff_hot |
|---|---|---|
| 1/f in amplitude | 5.4 | 12.5 |
| flicker | 14.6 | 16.3 |
| white | 7.6 | 9.1 |
| total | 17.3 | 22.5 |

The 1/f part is shot noise of gate tunnelling current into the summing nodes. A noise current i there is referred to the input as i/(2 pi f Cin), whatever the pair's gm or the noise gain, and the listing carries it as the pair's igs and igd terms, about as large as its flicker at ff_hot. A single 384u/0.25u pair instance at ff_hot, with its gate at 0.4 V, its source at 0.66 V and its drain at 0.19 V, draws 0.11 nA net, the difference of a gate-source and a gate-drain current of about 0.27 and 0.17 nA, and both make shot noise. Most of it flows at the overlap edges, so it scales with W more than with area (96 um2 at L = 0.25, 0.5 and 1 um: 0.106, 0.063 and 0.043 nA). The device study measured each device with its gate driven from a low impedance, so this term is not in its floor of 11.8 nV/rtHz for the pair alone at ff_hot.

The flicker part alone is 16.3 nV/rtHz at ff_hot, above the row. Attempt 2 bought the step from 27.7 to about 15.5 at tt with pair area and twice the current, and lost it again at ff_hot to the gate current. Attempt 3 gave back 1.7 nV/rtHz at tt to hold the gain, CM and stability rows. Meeting 15 at ff_hot needs the mirrors' and sources' flicker roughly halved again (longer mirror devices, which the 0.275 V output floor and the VD window of the level-shifted mirror do not allow at this current) and the pair's gate current cut by about four, which a thin-oxide pair of this area does not give. We expect the row to stay out of reach for this topology within 1.0 mA.

## On the extracted core

With the OTA and the CMFB simulated from the extraction of their layouts, the noise bench reads less than on the schematic. At ff_hot, `signoff sim` of the noise bench gave 20.45 nV/rtHz on the extraction and 22.47 with `--schematic`, on the same commit. The per-device listings of those two runs put the output noise power 8 % lower on the extraction, with every group lower by 5 to 20 % (the pair's gate current terms the most), and the gain from the pixel source to the output at 100 kHz about 5 % higher. The row gain of the transient moved by only 0.05 % between the two netlists, so we have not traced the difference. The design figure quoted on the pending list is the extracted one, as the specification asks, and the schematic figure is given beside it.

The difference is now traced: the extraction then wrote pre_layout=0 on every device, which cut the pair's gate tunnelling current by a third and its overlap capacitance with it (note on the extraction). With the kit's default the extraction reads 17.67 nV/rtHz at tt and 22.86 at ff_hot on the same design, within 0.4 nV/rtHz of the schematic.

## After the mirror and common-mode repairs

The mirror rework and the over-range repair changed the devices that dominate the noise, so each step was checked against the faithful extraction of the third attempt (17.67 nV/rtHz at tt, 22.86 at ff_hot). Each figure is `signoff sim signoff/giecol.toml noise --corner tt,ff_hot`:

| Design | Netlist | tt | ff_hot |
|---|---|---|---|
| third attempt | schematic | 17.31 | 22.46 |
| third attempt | extracted core | 17.67 | 22.86 |
| mirror devices 2 x 42u/1u, companion four times | schematic | 17.63 | 22.66 |
| the same with 1 kohm source resistors and the new CMFB | extracted core | 18.18 | 23.30 |
| mirror devices 2 x 42u/1.2u | schematic | 17.05 | 22.14 |
| final design | extracted core | 17.39 | 22.50 |

Narrower mirror devices at L = 1 um raised the noise by 0.5 nV/rtHz at tt, because their flicker current grows as the gate area shrinks. The same width at L = 1.2 um runs at a lower W/L (so VD rose a few more millivolts) with 20 % more gate area, and the mirrors' flicker current, which goes as gm over the root of the area, fell below the third attempt's. The lower source resistors let more of the sources' flicker through, which the longer mirror devices more than pay for. The final design is 0.28 nV/rtHz below the third attempt at tt and 0.36 below at ff_hot on the extracted core, and the row stays out of reach.
