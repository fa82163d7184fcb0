# Model of errors and noise

The model (`giecol/model.py`) predicts the row sample from block figures, and the command bench `model` (`giecol/model_bench.py`) reads those figures from three simulations at each corner, run one after another through the corner's models and the extracted core:

| Deck | Analysis | Figures read |
|---|---|---|
| benches/model_ac.sp | amplify phase, normal mode, outputs balanced: operating point, .noise, Tian loop gain, AC from the pixel | offset, output common mode, A0, summing-node divider, unity-gain frequency, -135 deg frequency, series switch resistance, input-referred density |
| benches/model_slew.sp | transient, a 0.5 V differential pixel step after reset | slew rate, between -0.15 and +0.15 V differential output |
| benches/row.sp | the row bench itself | the transistors' 0.1 % settling time |

The summing-node parasitic is what the simulated divider Cf/(Cf + Cin + Cped + Cpar) leaves at 100 kHz, and Cin, Cf, Cped and the 2 kohm source are the design's. The slew rate is read from a transient that steers the pair fully, not from the OTA's largest output current. A whole corner takes about a minute.

## Equations

- Closed-loop gain (Cin/Cf)/(1 + 1/(A0 beta)).
- The plate charges through the pixel's 2 kohm and the series switch, and the summing node is solved from its charge, so the input RC sits inside the loop.
- The OTA is A0/((1 + s/pa)(1 + s/p2)). pa and p2 put the model's loop gain through unity at the simulated unity-gain frequency and through -135 deg where the simulated loop gain is, with the feedback network's own magnitude and phase taken out.
- The output rate is held within the slew rate.
- The settling time is read from the model's waveform by the row bench's own measurement: 0.1 % of the final value, from the 50 % point of the 1 ns pixel edge, over the same 1 us record.
- The density is fitted as white floor plus flicker corner between 100 kHz and 3 MHz.
- The density is integrated from 289 kHz to 7.6 MHz. Below 1/(2 pi 550 ns) the reset, 550 ns before the sample, cancels the noise that it stored on Cin. The upper edge is the noise bandwidth of a single pole that settles to 0.1 % in the specification's 250 ns. The band is fixed, so that model_snr compares densities alone. The loop's own band (pi/2 times its unity-gain frequency) gives snr_loop_band_db, about 5 dB lower.
- The SNR is the FFT of 4096 samples of a full-scale sine in bin 401 plus Gaussian noise of the band's variance (seed 1), referred to the input. The limit of model_snr is the same computation with a flat 15 nV/rtHz, 60.72 dB.
- kT/C of the reset is an estimate, sqrt(2 k T Csum)/Cin at the input, printed as ktc_in_uv_estimate and snr_with_ktc_db_estimate and kept out of snr_db, because .noise cannot see it.
- The reset stores the OTA offset on Cin, so offset and common-mode error are printed but do not enter the step.

## First cut: 33 % fast at tt

The first cut took the input RC as a pole of its own ahead of a two-pole loop whose unity-gain frequency and second pole (the -135 deg frequency) were read straight from the simulated loop gain. `signoff sim signoff/giecol.toml model --corner tt` (commit b98373a) gave 73.2 ns against 109.4 ns on the transistor row, so settle_err_pct = 33.1 against 15.

The transistor error decays with a time constant of about 13.5 ns between 30 and 110 ns after the edge (row bench at tt), slower than either the input RC (8.1 ns) or 1/(2 pi 17.2 MHz) = 9.2 ns. The source resistance makes the input RC part of the feedback network. Approaching 1/(2 pi R Cin), about 20 MHz, the 2 kohm hides Cin from the summing node, so beta rises (0.143 at 100 kHz and 0.17 at 16 MHz in the beta vector of benches/model_ac.sp, run by hand at tt) and lifts the loop's crossing, while the plate still charges through R. The coupled network has a closed-loop pole near 10 MHz that neither part has alone. The first cut counted the lifted crossing and then the RC again on its own. The slew limit plays no part at tt, because the slew deck reads 44.5 V/us and the transistor row's output never rises faster than about 23 V/us.

## Attempt 1: the input RC inside the loop

The model now solves the network as described above. `signoff sim signoff/giecol.toml model --corner tt` (commit 4ad4d83) gave 100.8 ns, so settle_err_pct = 7.9, and model_settling passes. No further attempt was made.

## Corners

`signoff sim signoff/giecol.toml model --corner C` on the final model:

| Corner | Model (ns) | Transistor row (ns) | settle_err_pct | sample_err_pct | snr_db | Floor (nV/rtHz) | Corner (kHz) | Density at 100 kHz (nV/rtHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 100.8 | 109.4 | 7.9 | -0.90 | 66.50 | 7.08 | 415 | 16.3 |
| ss_cold | 99.8 | 116.8 | 14.5 | -0.70 | 67.64 | 6.21 | 413 | 14.1 |
| ff_hot | 102.6 | 112.1 | 8.5 | -1.15 | 65.17 | 8.17 | 467 | 20.4 |
| sf_hot | 110.7 | 142.7 | 22.4 | -1.13 | 65.05 | 8.45 | 365 | 18.6 |
| fs_cold | 103.3 | 171.3 | 39.7 | -0.82 | 66.10 | 7.58 | 303 | 15.2 |

Every model row holds at every corner. The model is optimistic at sf_hot and fs_cold, where only tt is held to the transistors:

- At sf_hot the transistor error is still -2.95 mV at 100 ns after the edge, against -0.54 mV in the model. The row ends at +0.25 V with outn at 0.275 V, where the NMOS output stack lowers the loop gain (the pending swing-end loop-gain row reads 35.2 dB there), while the model reads the loop at the balanced output. Fed by hand with the loop gain at +0.25 V from `signoff sim signoff/giecol.toml loop --corner sf_hot` (A0 51.9 dB, unity gain at 11.6 MHz) and its other sf_hot figures unchanged, the model gives 116.7 ns (18 %). The swing end thus explains about a fifth of the gap, and the rest was not traced.
- At fs_cold the output enters the band at about 85 ns, overshoots to +0.59 mV at 116 ns and returns with a time constant near 50 ns. A two-pole loop cannot make such a slow term. `signoff sim signoff/giecol.toml loop --corner fs_cold` reads nearly the same loop at the balanced output and at +0.25 V (A0 58.5 and 58.4 dB, unity gain at 18.8 MHz), so the term is in neither small-signal loop. Its origin was not traced. fs_cold is also the corner where the mirror ratio misses at the swing end.

model_snr holds at the corners where the density at 100 kHz is above 15 nV/rtHz (all but ss_cold in this deck), because the density at 100 kHz is mostly flicker while the band is dominated by the white floor. Moving the lower band edge to 1 kHz would lower snr_db at ff_hot by 1.2 dB with the fitted density, still above the limit. Below about 30 kHz the simulated density rises faster than 1/f, which the fit leaves out.

## Planted fault

`tests/faults/summing_wire_load_unit.patch` types the estimated wire load on both summing nodes as 20 pF instead of 20 fF. The summing-node parasitic read by the bench goes from 1.7 to 21.6 pF at tt and A0 beta from 40.8 to 29.2 dB. `signoff sim signoff/giecol.toml model --corner C` on a patched scratch copy of the project:

| Corner | sample_err_pct | t_settle_ns | snr_db | Transistor row (ns) | settle_err_pct |
|---|---|---|---|---|---|
| tt | -3.57 | 307.5 | 54.70 | 329.1 | 6.6 |
| ff_hot | -4.42 | 317.3 | 53.44 | 359.3 | 11.7 |

The three model rows fail at both corners, and the model still follows the transistor row.
