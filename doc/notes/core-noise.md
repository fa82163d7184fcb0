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

## Attempts

Each attempt has a record of its own: the notes on input-referred noise, attempts 1, 2 and 3. Attempt 1 is the reworked OTA on 0.548 mA, attempt 2 the 384 um2 pair on 0.883 mA, and attempt 3 the 256 um2 pair with the mirrors at twice the current on 0.887 mA.

## How the attempts were run

With the larger pair of attempt 2 the noise, loop and supply-rejection decks no longer reached an operating point. Their 1 kohm transient bleed across each Cf puts the OTA in unity feedback up to about 20 MHz during the operating-point transient, and with gm1 near 4.5 mS a side and the first cut's mirror poles that loop oscillated (vda swung between 0.08 and 0.29 V in a 6 us scratch transient at tt). `signoff sim signoff/giecol.toml noise --corner tt` stopped with `op_faults = 2`.

The noise and loop figures of attempt 2 and of the steps towards attempt 3 therefore come from scratch copies of those two decks (under build/, not committed) that differ in three lines: the bleed is 100 kohm in the transient (still 1 Tohm and noiseless in the small-signal analyses), the operating-point transient runs 3 us instead of 2 us, and the summing-node check allows 30 mV instead of 10 mV. They were run with `signoff sim` on a scratch configuration that points at them, one bench and one corner per run. The final design of attempt 3 reaches its operating point in the project's decks at the five corners (`op_faults = 0`), and its noise and loop figures below are from `signoff sim signoff/giecol.toml noise --corner CORNER` and `... loop --corner CORNER`; at tt they equal the scratch copies' to the printed digits.

The listing was grouped per device as pair (XMPA*, XMPB*), M1, M2, output sources (XMOA*, XMOB*) and other (shifters, companions, their bias sources, cascodes, source resistors, switches, CMFB and bias). The shares in the three records were taken of summed amplitudes at 100 kHz, not of power, which understates the largest group, the pair (review item D27). They are kept as they were read and have not been recomputed here.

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
