# CMFB balance and linear range

## What was seen

With the first CMFB the output common mode sat 37 mV from 0.4 V at fs_cold, and it rose by about 20 mV from the end of reset to the settled full-scale output at tt. We ran the row bench at tt, fs_cold and sf_hot on a scratch copy of the blocks and printed the common mode at the end of reset and at both ends of the swing.

## Cause

- The degeneration resistor was 5.2 kohm (rppd 0.5u/10u) with 6.7 uA tails, so the DDA pairs stopped being linear at about 35 mV, well short of the 0.125 V a side that the pedestal leaves. At full scale both pairs were steered hard and the CM gain collapsed.
- The vcmfb diode took a plain copy of the output-side current, so the balance point depended on the ratio of that copy to what the output sources needed. Every change of the mirror ratio moved the common mode.

## Fix

- rppd 0.5u/46u (24 kohm), so the tail current times R covers 0.125 V with margin. The common mode then read the same at reset and at full scale.
- The vcmfb diode carries 1.6 times the output-side sum less 0.6 times the reference-side sum. The difference term raises the loop's transconductance without moving its balance point.

More of the difference term lowers the error further but costs CM phase margin. With 2.0 and 1.0 the error was 15 mV (tt) and 6 mV (fs_cold) at 18 degrees of margin. With 1.6 and 0.6 it was 17.5 mV and 10.4 mV at 31 degrees. The CM loop margin is still short of 45 degrees and stands on the pending list.
