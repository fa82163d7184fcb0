# Reset-phase loop margin

## What was seen

The loop bench read 25 to 31 deg of reset-phase margin over the five corners (full run of the previous landing), against 45. The amplify phase of the same circuit had 84 deg or more.

## Cause

In reset the switch across each Cf makes beta 1. The pixel's 2 kohm source (and the 220 ohm series switch) sits in series with Cin, so above about 20 MHz Cin no longer loads the output, and the loop crossed at 38 to 60 MHz (loop bench at sf_hot and fs_cold on a scratch copy). The excess phase of the OTA there comes from the mirrors: each side's signal passes through its level-shifted mirror, whose local loop (VD, shifter, mirror gate) is a complex pole pair. At 100 MHz the reset loop had lost about 90 deg beyond the integrator.

## What was tried

Each line is the loop bench (and the row bench) run with `signoff sim` on a scratch copy of the blocks, at the corners named; the margins are the range over those corners.

| Change | Reset-phase margin | Cost |
|---|---|---|
| reset switch NMOS 14u to 42u (133 ohm); tt, ff_hot, ss_cold | 27.9 to 29.0 deg, against 26.9 to 27.7 | none; the switch was not the cause |
| M1 and M2 15u/0.5u, 1 pF to 0.5 pF at VD; five corners | 39 to 50 deg | noise 35 to 40 nV/rtHz at tt, ff_hot and sf_hot with 10u/0.5u, against 25 to 31; gain at tt 3.9636 |
| M1 and M2 10u/0.5u; tt, ff_hot, sf_hot, fs_cold | 39 to 49 deg | as above |
| 1 pF fixed on each output, mirrors as landed; tt, ff_hot, sf_hot, fs_cold | 32 to 39 deg | settling 169 ns at sf_hot |
| 1.5 pF fixed on each output, 10u/0.5u mirrors; five corners | 48 to 58 deg | settling 191 ns at sf_hot, noise as above |
| 3 pF on each output in reset only, mirrors as landed; five corners | 43 to 53 deg | none in the amplify phase |
| 4 pF on each output in reset only; five corners | 48 to 59 deg | none in the amplify phase |
| 5 pF on each output in reset only, 1.5 pF at VD; five corners | 49 to 61 deg | none in the amplify phase |

Smaller mirror devices raise the mirror poles but cost flicker noise, which is the specification's main figure and already missed, so they were not kept.

## Fix

giecol_fbnet switches 5 pF (cap_cmim) onto each output through an NMOS switch driven by the reset line, sized as the reset switch. The switch opens with the reset switch, before the pedestal moves, so the amplify phase, its settling and its noise are unchanged. The capacitor keeps the last reset level while it is off; at the next reset it shares charge with an output that the reset is moving anyway. The loop bench reads the reset-phase margin with these switches closed at every corner. The last step also raised the capacitor at VD from 1 pF to 1.5 pF, because the full run after this landing's CMFB changes read the local shifter loop's Q as 0.74 at ff_hot, against 0.708 before (the mirror bench carries the CMFB); 5 pF instead of 4 pF gives back the margin that the slower mirror costs.

## With the larger pair

The noise work raised gm1 about 2.3 times and put 1.4 pF of pair gate on each summing node. On a scratch loop deck (transient bleed at 100 kohm, see the note on input-referred noise) the reset-phase margin then read 6 to 12 deg at tt, ff_hot and sf_hot with 5 pF a side. With 25 pF a side and the 4 pF gate feedforward of the mirrors it read 66 to 83 deg on the same corners.

The 25 pF then showed a new fault on the row bench. The capacitors float between resets, and at the first reset of the row they started far from the outputs, so the output common mode fell by 280 mV at the reset edge and was still 28 mV high at the end of reset at tt (vocm_err_mv 23.6). Each capacitor is now held at vcm between resets by a small NMOS switch on reset_b, so every reset starts from 0.4 V. The row's vocm_err_mv at tt fell to 2.5 mV.

The design keeps 25 pF a side (cap_cmim 129.1u x 129.1u). On the design of that round the loop bench read reset_pm_deg of 77.4 deg at ff_hot, its worst corner (`signoff sim signoff/giecol.toml loop --corner ff_hot`), and the row bench's common mode at the end of reset stayed inside its 20 mV row at every corner.
