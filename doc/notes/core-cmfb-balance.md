# CMFB balance and linear range

## What was seen

With the first CMFB the output common mode sat 37 mV from 0.4 V at fs_cold, and it rose by about 20 mV from the end of reset to the settled full-scale output at tt. We ran the row bench at tt, fs_cold and sf_hot on a scratch copy of the blocks and printed the common mode at the end of reset and at both ends of the swing.

## Cause

- The degeneration resistor was 5.2 kohm (rppd 0.5u/10u) with 6.7 uA tails, so the DDA pairs stopped being linear at about 35 mV, well short of the 0.125 V a side that the pedestal leaves. At full scale both pairs were steered hard and the CM gain collapsed.
- The vcmfb diode took a plain copy of the output-side current, so the balance point depended on the ratio of that copy to what the output sources needed. Every change of the mirror ratio moved the common mode.

## Fix

- rppd 0.5u/46u (24 kohm), so the tail current times R covers 0.125 V with margin. The common mode then read the same at reset and at full scale.
- The vcmfb diode carries 1.6 times the output-side sum less 0.6 times the reference-side sum. The difference term raises the loop's transconductance without moving its balance point.

More of the difference term lowers the error further but costs CM phase margin. With 2.0 and 1.0 the error was 15 mV (tt) and 6 mV (fs_cold) at 18 degrees of margin. With 1.6 and 0.6 it was 17.5 mV and 10.4 mV at 31 degrees. That landed, with the CM loop margin (19 to 36 degrees) and the error at ff_hot (27 mV) on the pending list.

## Second round

Each step was run as the row and loop benches at the five corners with `signoff sim` on a scratch copy of the blocks, and the signed common mode was read from the row's raw file.

- The CM loop's crossing sat on the poles of vx and vcmfb. A 0.3 pF cap_cmim from each output to vcmfb gives a fast path around the DDA and its loads. The CM margin rose to 51 deg at ff_hot and 60 deg or more elsewhere, and the row did not move.
- The signed error ran from -4 mV (fs_cold) to +28 mV (ff_hot) and followed the supply: the vcmfb diode sat at VSD = VSG while the output sources sat below their cascodes, so at 1.32 V the sources gave more current than their copy. The diode now has its own cascode from vbc (a new port of giecol_cmfb), as the sources do.
- The balance was then centred by the units of the difference term: 1.5 and 0.6 (30 and 12 fingers of a 20-finger unit). One finger moves the error by about 8 mV. Fingers of 0.5 um instead of 1 um shifted the balance by a further 9 mV through the narrow-width effect, and were not kept.
- Twice the difference term (2.4 and 1.6) cut the spread to -4 to +10 mV, but the CM margin fell to 26 deg at ff_hot.

The error now runs from -14.5 mV (fs_cold) to +19.2 mV (ff_hot) on the scratch run. The remaining spread follows the mirror ratio, which reaches 1.14 at fs_cold where M1 leaves saturation (see the dcop rows).

## Third round, with degenerated output sources

The noise work put a 1.3 kohm rppd in the source of every output source (0.22 V at about 170 uA a side), so the vcmfb diode got a resistor of ten times that (rppd 2u/97u) and the diode became one tenth of the sources (16u against 160u a side). vbc moved down by the same 0.22 V through a 44 kohm rppd in series with its diode in giecol_bias. Each step below was a scratch loop deck or the row bench, run with `signoff sim` on a scratch configuration, at the corners named.

| Change | CM margin | Common-mode error |
|---|---|---|
| sources 40u/1u, diode on 13 kohm; tt, ff_hot, sf_hot | 16 to 25 deg | |
| 2 pF across the diode's resistor | 19 to 28 deg | |
| 0.8 pF feedforward and sources at L = 0.5 um; ff_hot | 47.6 deg | |
| difference term 2.25 and 1.05 (45 and 21 of 20 unit fingers); five corners | 32 to 40 deg | 19.7 mV at fs_cold (row) |
| 2 pF feedforward a side; five corners | 54 to 59 deg | 20.1 mV at fs_cold (row) |
| diode resistor 96u to 97u; five corners | 54 to 59 deg | 19.2 mV at fs_cold (row) |

- The degenerated diode has a transconductance near 1/R, about 80 uS, and with the larger source gates on vcmfb its pole fell to a few MHz. The 2 pF across its resistor restores the diode's own gm above about 6 MHz, and the shorter sources halve their gate capacitance.
- The larger difference term raises the CM loop's DC gain by about 1.7 without moving its balance point, which the larger imbalance currents at twice the output current need. It costs margin, which the 2 pF feedforward wins back. The feedforward also loads each output differentially, which lowered the amplify-phase crossing from about 21 to 16 MHz at tt.
- One unit finger of the difference term moves the error by about 5 mV. One percent more diode resistance moves it by about 1.7 mV, and was used to centre the error between fs_cold (-17 mV) and ff_hot (+17 mV).

The remaining spread still follows the mirror ratio, 1.12 at fs_cold (note on the shifter headroom).

## Fourth round, with slow passives at fs_cold

With the kit's pre_layout default and wcs passives at fs_cold, the output common mode read -25.4 mV at fs_cold against 20 (clean clone of the landed design), and +17.7 mV at ff_hot, a spread of 43 mV that no centring fits. Its parts, seen on the row bench at the five corners (`signoff sim`, schematic, signed error of the settled full-scale output):

- about 21 uA a side of common-mode current from the mirror ratio at fs_cold (1.125), where M1 sat 46 mV inside its VDSAT;
- a supply term of about +40 mV/V (tt at 1.08 and 1.32 V: -1.2 and +9.1 mV), which pushes the cold corners at 1.08 V down and ff_hot at 1.32 V up;
- the loop's DC gain, which sets how far each current error moves the output.

Steps, each the row bench at the five corners, signed error from fs_cold to ff_hot:

| Step | fs_cold | ff_hot | CM margin, ff_hot |
|---|---|---|---|
| landed, schematic | -24.6 mV | +17.8 mV | |
| mirror lifted (M1, M2 2 x 42u/1u) and companion four times | -14.9 mV | +19.5 mV | |
| output source resistor 1.3 to 1 kohm, XRD and the vbc resistor with it | -6.9 mV | +23.9 mV | |
| difference term 2.75 and 1.55 (55 and 31 unit fingers) | -10.6 mV | +14.7 mV | 47.3 deg |
| the same with 3 pF of feedforward a side | | | not measurable |
| difference term 2.5 and 1.3 (50 and 26), 2 pF, XRD 6 % short | -14.4 mV | +13.2 mV | 52.9 deg |

The last line was the design of this round. On the extracted core it read -13.7 mV at fs_cold and +13.9 mV at ff_hot (`signoff sim signoff/giecol.toml row --corner tt,ss_cold,ff_hot,sf_hot,fs_cold`). The common-mode margin in reset later took the term down to 2.25 and 1.05 and removed the 2 pF across XRD (note on the common-mode margin in reset).

The DC gain of the common-mode loop, read from the loop bench's t_cm at 100 Hz on the schematic at ss_cold (wcs passives), rose from 48.3 dB on the landed design to 51.5 dB, 1.44 times, at the balanced point, and from 47.9 to 50.9 dB at the swing ends. At fs_cold the landed design cannot be compared this way, because its operating point there fails the bench's 20 mV check. Most of the rise comes from the longer mirror devices (higher output resistance at the outputs) and the rest from the difference term.

## A resonance in the broken common-mode loop

The gain plan asks for 3 pF of feedforward a side for gain 1. With it, the loop bench's t_cm at the balanced point showed a peak of 59 dB near 450 kHz at tt, 6 dB above its DC gain, across which the phase rose by 160 degrees instead of falling, so cm_pm_deg read 418 deg at tt: a pole pair of the broken loop sitting on the imaginary axis, with no meaning left in a phase margin. Runs of the loop bench at tt on the landed design with one change each:

| Change on the landed design | Peak of t_cm | cm_pm_deg |
|---|---|---|
| none | 49.0 dB, flat within 1 dB | 64.3 |
| 3 pF feedforward | 70.0 dB at 470 kHz | 66.4 |
| mirror devices 2 x 42u/1.2u | 51.5 dB, flat within 1 dB | 56.3 |
| source resistors 1 kohm | flat | 63.4 |
| difference term 2.75 and 1.55 | 59.0 dB at 560 kHz | 46.8 |

The resonance grows with the feedforward and with the difference term, and the lower source resistors damp it. The closed loop stayed stable in every row transient. We kept 2 pF and the smaller difference term. On that design t_cm rose at most 1.1 dB above its 100 Hz value below 2 MHz, over the five corners and three points of the loop bench on the extracted core. Sizing the common-mode compensation for gain 1 has to deal with this peak first.
