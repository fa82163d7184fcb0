# VD replica after the mirror resize

## What was seen

After the OTA's mirror devices went from 2 x 60u/1u to 2 x 42u/1u a side, the bias-observe row on VD (tbusn against the mean of the OTA's two VD nodes, at most 30 mV) missed at two corners, worst 34.8 mV at ff_hot (`signoff sim signoff/giecol.toml biasobs --corner tt,ss_cold,ff_hot,sf_hot,fs_cold` on the extracted core).

## Cause

vd_rep in giecol_bias is a one-sixth copy of one mirror's diode side: a sixth of a pair side's current into a sixth of M1 with a sixth of the shifter. Its M1 copy (XM1R) stayed at 20u/1u, the old M1's density, so the replica's VGS1 and with it its VD no longer followed the OTA's, which had risen by 30 to 45 mV.

## Fix

XM1R follows M1 at one sixth: 14u/1.2u in two 7 um fingers, as the final 2 x 42u/1.2u. The row then read 5.6 mV worst (ss_cold) over the five corners, and 5.6 mV in the clean-clone CI run of 14d0f68. Every change of M1, M3 or their bias currents must be copied into vd_rep.
