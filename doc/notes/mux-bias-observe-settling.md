# Bias-observe bus settling

## What was seen

The biasobs bench read the bus 35 mV below the OTA's vbp at ss_cold (9 to 13 mV at the other corners), against 20 mV. The pending list blamed the replica's DC tracking at -20 C.

## Cause

It was settling, not tracking. A scratch copy of the bench that wrote its waveforms showed tbusp still rising at the end of the bias-observe row at ss_cold: 77 mV short 200 ns after the mode was loaded, 52 mV at 300 ns and 35 mV at 390 ns, a time constant of about 230 ns. The 10 pF bus wire came up from the input-short row's 0.27 V through the replica diode, which carried only 3.33 uA, and through the PMOS half of the 8 um bias switch, which is barely on at 0.6 V and 1.08 V.

## Fix

The vbp replica now carries 10 uA (a full copy of the reference's NMOS, with the diode at the same density as vbp's), and the PMOS halves of both bias switches are 32 um. Widening the switches alone gave 16 mV at ss_cold; with both changes the biasobs bench at the five corners read at most 0.8 mV (scratch copy, `signoff sim`). The replica costs 6.7 uA more supply current.
