# Bus settling on the high output

## What was seen

In input-short mode the bus wire on outn lagged the pedestal step. With the first cut of the output switches (NMOS 24 um, PMOS 12 um), tbusn needed 117 ns after the pedestal to come within 0.1 mV of outn at ss_cold, so the bus settled 318 ns after the mux closed with a 200 ns reset phase. The other corners took 5 to 30 ns. We ran a scratch bench with an ideal fully differential amplifier (gain 1e4, pole at 20 MHz), both blocks, 10 pF per bus wire precharged to 0.75 V and 0.2 V, and a mode change 200 ns before reset release.

## Cause

After the pedestal outn sits at 0.525 V. There the NMOS half has little gate drive left at 1.08 V and the PMOS half is still in weak inversion, so the switch measured 1.9 kohm and the bus time constant was about 19 ns.

## Fix

The NMOS half was widened to 40 um in 8 fingers. It now measures 1.0 kohm at 0.525 V and ss_cold, and the bus follows the pedestal to 0.1 mV in 63 ns. Each output carries 30 fF from the open switches, against 20 fF before.
