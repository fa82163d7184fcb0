# Bias current copy error

## What was seen

The first operating point at tt gave 210 uA in the OTA tail against 140 uA designed, and the CMFB had to move the output common mode by about 90 mV to balance the sources against the mirrors. We ran the core op bench (OTA, bias and CMFB with the summing nodes at 0.4 V) at tt.

## Cause

The pin diode, its copy and the NMOS reference legs were at L=0.5u to 1u and worked at very different drain voltages (the copy at about 0.9 V against 0.4 V for the diode). Channel-length modulation added up along the chain. The CMFB output-side mirror had the same problem, with vcmfb near 0.8 V against 0.3 V on its diode.

## Fix

- The pin diode, its copy and every NMOS leg in giecol_bias are at L=2u.
- The CMFB NMOS loads are at L=2u.

The tail now carries 171 uA at tt. The remaining error comes from the vbp copy at L=0.5u and is absorbed by the CMFB, whose balance point is described in the note on the CMFB.
