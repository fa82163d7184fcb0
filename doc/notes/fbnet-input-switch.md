# Series input switch at the top of the input range

## What was seen

The first cut of the series input switch (NMOS 40 um, PMOS 10 um, both at 0.13 um) measured 129 ohm at ss_cold with both ends at 0.4 V, but 581 ohm with both ends at 0.5 V. We ran `benches/switch.sp` at the five corners with only giecol_fbnet and giecol_mux included.

## Cause

At 1.08 V and -20 C neither half conducts well at 0.5 V. The NMOS sees 0.58 V of gate drive with 0.5 V of source-bulk bias, and the PMOS sees 0.5 V of gate drive with its well on vdd, so it is in weak inversion. A single 1 um PMOS measured 1.6 Mohm at tt and 60 Mohm at ss_cold with both ends at 0.4 V. The PMOS half of every switch near 0.4 V therefore adds almost nothing, and the NMOS half has to meet each resistance alone.

We also found that resistance scaled from a 1 um wide test device is pessimistic by about 30 % against 3 to 6 um fingers, because of the narrow-width effect. Sizes were set from the fingered devices.

## Fix

The NMOS half was widened to 96 um in 16 fingers. The switch now measures 51 ohm at 0.4 V and 221 ohm at 0.5 V at ss_cold. The PMOS half stays at 10 um and only helps above 0.5 V at the hot corners. The switch is static in normal mode, so its larger charge does not reach the summing node, and its capacitance sits on the plate that the pixel source drives.
