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
