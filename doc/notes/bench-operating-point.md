# Operating points of the small-signal and transient benches

## What was seen

- With a 1 Tohm resistor across each Cf, the noise bench found the summing nodes at 0.785 V and the outputs at 0.471 V at tt. The operating point check fired.
- With the mode flops set by .nodeset, the input-short copy of the loop bench came out in normal mode at every corner, and the check fired again.
- The row bench at ss_cold failed its operating point (NaN on every node, then 'timestep too small' in the transient fallback), with the original blocks as well as the reworked ones.
- In the start-up bench, .ic on the outputs was not honoured once the operating point came from a transient. The "preset" copies started at 0.35 V instead of the supply.

## Cause

- The PMOS pair's gate leakage is about 0.3 pA at tt, which puts 0.3 V across 1 Tohm.
- A plain DC solve of the kit's standard cells fails on its first Newton pass (two inverters already give NaN) and falls back to gmin stepping. Gmin stepping drops the nodesets, and both flops settle at 0.
- At -20 C the whole circuit needs the same fallbacks, and with the summing nodes open in the amplify phase none of them converged.

## Fix

- The bleed is a noiseless resistor of 1 kohm at DC and 1 Tohm in the small-signal analyses (ngspice's ac= resistance). It holds each summing node at the output it faces.
- Every bench takes its operating point by a short transient from the .nodeset values (optran with the other methods off). Flops then keep the mode that the nodesets give, and the summing nodes start at 0.4 V.
- The start-up bench holds its preset outputs at the supply through bench switches for 20 ns.

After these changes the operating point check passed at the five corners in the loop, noise and supply-rejection benches.

## A run without the bleed

The plan asks that a run without the bleed fail. On a scratch copy with the four bleed resistors of the loop bench commented out, `signoff sim signoff/giecol.toml loop --corner tt` printed `op_faults = 4` and "operating point check failed, no loop gain written", ngspice exited with code 1, and no loop row got a value. This was one run at tt, made once while working; it is not repeated in CI, because signoff counts a bench that stops as a crash, not as a caught fault.

## The amplify-phase copy of the start-up bench

Reading the start-up bench again at the end of this landing showed that its amplify-phase copy (outputs preset at the supply, rst low) set its mode only by .nodeset and never saw a rising edge of rst, against the rule that every transient loads the mode flops by an edge first. The copy now loads normal mode with an rst pulse from 1 to 6 ns while its outputs are still at their operating point, and the preset switches hold the outputs at the supply from 10 to 30 ns. The flop nodesets were dropped. The start-up row at the five corners (`signoff sim`) read 0.13 to 0.15 us, the same worst figure as before; this copy now reads 0.09 to 0.15 us.
