# Input-referred noise

## What was seen

The noise bench (.noise in the amplify phase, source resistors noiseless) gave 49.7 nV/rtHz at 100 kHz at tt on the first cut of the OTA, and 25 to 31 nV/rtHz over the five corners on the reworked one (full run), against 15.

## Cause

The per-device listing at 100 kHz puts flicker noise on top for every device in the signal path. On the first cut at tt, the mirror devices M1 and M2 (8.6 um2 each) gave 71 % of the output noise power, the output sources 16 % and the pair 13 %. Even the pair alone, at 90 um2 a side, was 18 nV/rtHz closed loop.

We measured the gate-referred noise of single devices at 70 uA and 100 kHz at tt (a scratch bench, fingers of 5 um):

| Device | W/L | Area | Gate-referred noise |
|---|---|---|---|
| PMOS | 20u/0.5u | 10 um2 | 27.6 nV/rtHz |
| PMOS | 320u/0.5u | 160 um2 | 6.7 nV/rtHz |
| PMOS | 320u/2u | 640 um2 | 5.5 nV/rtHz |
| NMOS | 320u/1u | 320 um2 | 3.3 nV/rtHz |

The flicker corner of the PMOS devices lies well above 100 kHz at sizes that the summing node can carry. A pair device of 160 um2 alone reaches about 14.5 nV/rtHz closed loop once the factor of about 1.5 from Cp and the pedestal capacitor is included, and its gate capacitance then raises that factor further.

## Status

This is the first recorded attempt. The reworked OTA traded pair area for gm and a lower Cp, because the gain rows needed it, and the noise fell to 25 to 31 nV/rtHz with the larger mirror devices. The row stays on the pending list. The next attempts are larger mirror and source devices at longer L, and a pair sized against Cp with the gain rows held.

## Breakdown on the current design

The noise bench's per-device listing at tt from the clean-clone CI run of the landing with the reset-phase compensation (27.7 nV/rtHz) splits the OTA's output noise power about as follows: the pair 40 %, the PMOS output sources 27 %, M2 15 % and M1 14 %, each over 90 % flicker; the shifters and the rest share the last few percent. The pair alone therefore gives about 17.5 nV/rtHz, above the limit with every other device silent. Four times the pair's area quarters its flicker power, but at L = 1 um its gate capacitance would raise the noise gain from about 1.46 to about 1.88 and lower beta from about 0.17 to about 0.13, which costs the typical gain row its margin. The next attempt has to buy pair area and open-loop gain together; the reset-phase and local-loop margins limit how far the mirror devices can grow.
