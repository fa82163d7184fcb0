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

## A check that can fail

The first check compared each summing node with the output it faces and passed whenever the bleed was in place, because the 1 kohm bleed forces exactly that at DC. It said nothing about the output common mode, vcmfb or the tail. A CMFB stuck at a rail would have passed it.

The noise, loop and supply-rejection benches now drop that comparison and stop unless, at every operating point they use:

- the output common mode is within 20 mV of 0.4 V,
- outp - outn is within 10 mV of its target (0, -0.25 or +0.25 V),
- vdd - vcmfb is within 0.25 to 0.57 V,
- the OTA tail carries 110 to 240 uA,
- every decoded control is within 5 % of a rail, and normal (or, in the loop bench's second copy, input-short) mode is decoded.

The windows come from the present design over the five corners, read from the noise bench's operating-point lines (`signoff sim signoff/giecol.toml noise --corner C`):

| Corner | common mode (V) | vdd - vcmfb (V) | tail (uA) |
|---|---|---|---|
| tt | 0.407 to 0.408 | 0.419 | 172.6 |
| ss_cold | 0.395 to 0.396 | 0.481 | 147.7 |
| ff_hot | 0.418 to 0.419 | 0.338 | 192.3 |
| sf_hot | 0.411 to 0.412 | 0.353 | 167.5 |
| fs_cold | 0.386 to 0.387 | 0.467 | 156.6 |

The windows add about 90 mV and 25 % to that range. They follow the present OTA sizing, so a new sizing of the tail or the output sources needs new windows. Note that the common mode reaches 19.3 mV from 0.4 V at ff_hot, so the 20 mV check has little margin there.

## The swing ends

The amplify phase starts at the dark level, with outp - outn at -0.25 V and one output at 0.275 V, and a full-scale pixel takes it to +0.25 V. Each bleed now returns to its output through a bench voltage source (vswingp, vswingn), so the summing nodes stay at the output they face plus that offset. With offsets of +h and -h the OTA itself holds outp - outn at 2h while the summing nodes sit at the common mode, as after reset release. Each bench runs its analyses at h = 0, -0.125 and +0.125 V and reports the worse figure:

- noise: `vn_in_nv` is the largest of `vn_balanced_nv`, `vn_low_nv` and `vn_high_nv`, and the per-device listing at 100 kHz of point k is written to `noise_devices_k` in the run folder,
- loop: every margin and `a0_db` is the worst of the three points, and `abeta_db` is the lower DC loop gain of the two swing ends,
- psrr: `psrr_db` is the lowest of the three points.

The loop bench's two copies now have their own vcm resistors, so they share only ideal sources, and both are driven in the same differential analysis. A test checks that sharing and that every bleed returns to the opposite output through its offset source.

On the present design the swing ends change little except the loop gain (see the note on the mirror rows) and the supply rejection:

| Bench and command | Corner | Balanced | Low end | High end | Reported |
|---|---|---|---|---|---|
| noise, `signoff sim signoff/giecol.toml noise --corner C` | tt | 27.69 | 27.70 | 27.69 | 27.70 nV/rtHz |
| | ff_hot | 31.33 | 31.34 | 31.34 | 31.34 nV/rtHz |
| | sf_hot | 31.21 | 31.23 | 31.22 | 31.23 nV/rtHz |
| loop, `signoff sim signoff/giecol.toml loop --corner C`, abeta | tt | 41.60 | 41.05 | 41.05 | 41.05 dB |
| | ff_hot | 39.69 | 36.90 | 36.90 | 36.90 dB |
| | sf_hot | 39.86 | 36.34 | 36.35 | 36.34 dB |
| psrr, `signoff sim -j 1 signoff/giecol.toml psrr --corner tt`, 30 samples | tt | | | | 71.9 to 83.7 dB |

The supply rejection's worst sample reads 71.9 dB, against 74.7 dB in the last full run with the balanced point alone. The loop's margins, taken as the worst of the three points, read the same as the balanced point alone did in the last full run: pm_deg 84.4 deg, reset_pm_deg 49.4 deg and cm_pm_deg 50.3 deg at ff_hot.

## A railed CMFB

On a scratch copy of the project with vcmfb tied to vss by a voltage source in the noise deck, `signoff sim signoff/giecol.toml noise --corner tt` printed

    operating point at 0 V: common mode 1.11856 V, differential -6.05728E-08 V, vdd - vcmfb 1.2 V, tail 6.54136E-08 A, 3 faults
    operating point check failed, no noise written

and ngspice exited with code 1 before any noise analysis, so the noise row got no value. Three of the checks fired: the common mode, vcmfb and the tail. This run was made once while working and is not repeated in CI, because signoff counts a bench that stops as a crash, not as a caught fault.

## A run without the bleed

The plan asks that a run without the bleed fail. This run was made with the first check, before the common-mode, vcmfb and tail windows replaced the summing-node comparison. On a scratch copy with the four bleed resistors of the loop bench commented out, `signoff sim signoff/giecol.toml loop --corner tt` printed `op_faults = 4` and "operating point check failed, no loop gain written", ngspice exited with code 1, and no loop row got a value. This was one run at tt, made once while working; it is not repeated in CI, because signoff counts a bench that stops as a crash, not as a caught fault.

## The amplify-phase copy of the start-up bench

Reading the start-up bench again at the end of this landing showed that its amplify-phase copy (outputs preset at the supply, rst low) set its mode only by .nodeset and never saw a rising edge of rst, against the rule that every transient loads the mode flops by an edge first. The copy now loads normal mode with an rst pulse from 1 to 6 ns while its outputs are still at their operating point, and the preset switches hold the outputs at the supply from 10 to 30 ns. The flop nodesets were dropped. The start-up row at the five corners (`signoff sim`) read 0.13 to 0.15 us, the same worst figure as before; this copy now reads 0.09 to 0.15 us.
