# Model of errors and noise

The model (`giecol/model.py`) predicts the row sample from block figures, and the command bench `model` (`giecol/model_bench.py`) reads those figures from three simulations at each corner, run one after another through the corner's models and the extracted core:

| Deck | Analysis | Figures read |
|---|---|---|
| benches/model_ac.sp | amplify phase, normal mode, outputs balanced: operating point, .noise, Tian loop gain, AC from the pixel | offset, output common mode, A0, summing-node divider, unity-gain frequency, -135 deg frequency, the OTA's poles and zeros, series switch resistance, input-referred density |
| benches/model_slew.sp | transient, a 0.5 V differential pixel step after reset | slew rate, between -0.15 and +0.15 V differential output |
| benches/row.sp | the row bench itself | the transistors' 0.1 % settling time |

The summing-node parasitic is what the simulated divider Cf/(Cf + Cin + Cped + Cpar) leaves at 100 kHz, and Cin, Cf, Cped and the 2 kohm source are the design's. The slew rate is read from a transient that steers the pair fully, not from the OTA's largest output current. A whole corner takes 59 to 69 s on one core.

## Equations

- Closed-loop gain (Cin/Cf)/(1 + 1/(A0 beta)).
- The plate charges through the pixel's 2 kohm and the series switch, and the summing node is solved from its charge, so the input RC sits inside the loop.
- The OTA is A0 R(s)/(1 + s/pa). The dominant pole pa and the shape R(s), a ratio of polynomials with R(0) = 1, come from a fit of the simulated loop gain divided by the feedback network, from 10 kHz to twice the unity-gain frequency. Of 1 zero over 3 poles, 2 over 4 and 3 over 5, the lowest order that fits within 0.5 % rms with every pole in the left half plane is kept, because a spare order puts a pole-zero pair anywhere, often on the right. The shape holds the level shifters' doublet (attempt 2).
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

The model now solves the network as described above. `signoff sim signoff/giecol.toml model --corner tt` (commit 4ad4d83) gave 100.8 ns, so settle_err_pct = 7.9, and model_settling passes.

At this point the OTA was A0/((1 + s/pa)(1 + s/p2)), with pa and p2 putting the model's loop gain through unity at the simulated unity-gain frequency and through -135 deg where the simulated loop gain is. `signoff sim signoff/giecol.toml model --corner C` on that model (commit 3cd0f89):

| Corner | Model (ns) | Transistor row (ns) | settle_err_pct | sample_err_pct | snr_db | Floor (nV/rtHz) | Corner (kHz) | Density at 100 kHz (nV/rtHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 100.8 | 109.4 | 7.9 | -0.90 | 66.50 | 7.08 | 415 | 16.3 |
| ss_cold | 99.8 | 116.8 | 14.5 | -0.70 | 67.64 | 6.21 | 413 | 14.1 |
| ff_hot | 102.6 | 112.1 | 8.5 | -1.15 | 65.17 | 8.17 | 467 | 20.4 |
| sf_hot | 110.7 | 142.7 | 22.4 | -1.13 | 65.05 | 8.45 | 365 | 18.6 |
| fs_cold | 103.3 | 171.3 | 39.7 | -0.82 | 66.10 | 7.58 | 303 | 15.2 |

Every model row held at every corner, but the model was optimistic at sf_hot and fs_cold:

- At sf_hot the transistor error was still -2.95 mV at 100 ns after the edge, against -0.54 mV in the model. Fed by hand with the loop gain at +0.25 V from `signoff sim signoff/giecol.toml loop --corner sf_hot` (A0 51.9 dB, unity gain at 11.6 MHz), the model gave 116.7 ns (18 %), so the swing end explained about a fifth of the gap.
- At fs_cold the output enters the band at about 85 ns, overshoots to +0.59 mV at 116 ns and returns with a time constant near 50 ns, which a two-pole loop cannot make. `signoff sim signoff/giecol.toml loop --corner fs_cold` reads nearly the same A0 and unity-gain frequency at the balanced output and at +0.25 V (58.5 and 58.4 dB, 18.8 MHz).

## Attempt 2: the OTA's shape from the loop gain

Before the model was changed, scratch decks made from benches/row.sp and benches/model_ac.sp were run in ngspice with the corner's models and the extracted core, one deck per corner:

- The slow terms are linear. With the pixel step scaled to a 50 mV output step, from the dark level, around the balanced output, and as a second step ending at +0.25 V, the error per unit step at fs_cold is the same as in the 0.5 V row at every time (+1.17 to +1.19 per mille at 120 ns in all four). At sf_hot a 50 mV step around the balanced output is still -4.9 per mille off at 100 ns, against -5.9 per mille in the row, so the swing end adds little there. The terms are thus in the small-signal loop at the balanced output, where symmetry keeps the common-mode loop out of the differential one, and no large-signal term is needed to explain them.
- The pinned two-pole loop has the wrong shape between the dominant pole and the crossing. Against the simulated loop gain it is high by 0.3 to 1.0 dB from 1 to 7 MHz at every corner, where the closed-loop poles lie (table below). A fit of the loop gain over the feedback network finds a real pole-zero pair at 3.66 and 3.86 MHz at fs_cold. Its zero becomes a closed-loop pole with a 41 ns time constant, close to the tail of the row. At sf_hot and ss_cold the fit needs no such pair below the crossing, and its non-dominant poles form a complex pair (49 +/- 39j MHz at sf_hot) in place of the real pole at 25.5 MHz that the -135 deg point gave.
- The doublet belongs to the level shifters. Doubling the width of the shifter current sources (XMS3A and XMS3B) in a scratch copy of the extracted OTA moves the pair at fs_cold from 3.66/3.86 to 7.44/7.92 MHz, so it is set by the shifter's transconductance against XCX and the mirror gate capacitance. In the fs_cold row the diode-side drains (VDA, VDB) carry the 50 ns tail while the mirror gates have settled. VD sits at 77 mV there, near the edge of M1's saturation, so M1's drain conductance lets the shifter's slow gate error reach the output current. This is the likely reason the pair is widest at fs_cold, but it was not separated by simulation.
- The OTA's transconductance alone, solved as a two-port from the two Tian injections, shows a pair 9 to 14 % apart between 6 and 10 MHz at every corner. Added to the pinned two-pole loop, that pair moved the model's loop further from the simulated one at tt, ff_hot and fs_cold, so it was not used.

| Corner | 1 MHz | 3 MHz | 5 MHz | 7 MHz | 10 MHz |
|---|---|---|---|---|---|
| tt | +0.70 dB, +0.1 deg | +0.71, -1.4 | +0.69, -2.5 | +0.64, -3.8 | +0.51, -5.4 |
| ss_cold | +1.03, +0.1 | +1.03, -1.8 | +0.99, -3.1 | +0.91, -4.5 | +0.74, -6.3 |
| ff_hot | +0.49, -0.1 | +0.49, -1.3 | +0.48, -2.3 | +0.44, -3.4 | +0.33, -5.0 |
| sf_hot | +0.81, -0.3 | +0.78, -2.8 | +0.71, -4.7 | +0.57, -6.7 | +0.28, -9.2 |
| fs_cold | +0.29, +0.5 | +0.43, -0.0 | +0.49, -1.0 | +0.50, -2.1 | +0.45, -3.7 |

The table gives the pinned two-pole loop over the simulated loop gain (magnitude, phase), both from the model_ac deck of the runs at commit d400c28 below.

The bench now fits the OTA's shape as given under Equations, and the model runs the dominant pole with the slew limit behind the fitted zeros and poles. The pytest cases check a doublet's tail against scipy's own LTI solver with the pole below and above the zero, the sign of the tail and its decay at the slow closed-loop root, the fit of a synthetic loop with a known doublet, and the failure of an OTA with a right-half-plane pole.

`signoff sim signoff/giecol.toml model --corner C` (commit d400c28):

| Corner | Model (ns) | Transistor row (ns) | settle_err_pct | sample_err_pct | snr_db | Floor (nV/rtHz) | Corner (kHz) | Density at 100 kHz (nV/rtHz) | Fitted poles | Doublet (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 105.5 | 109.4 | 3.6 | -0.90 | 66.50 | 7.08 | 415 | 16.3 | 4 | 5.50 / 5.59 |
| ss_cold | 117.4 | 116.8 | 0.5 | -0.70 | 67.64 | 6.21 | 412 | 14.1 | 3 | none |
| ff_hot | 107.8 | 112.1 | 3.9 | -1.15 | 65.17 | 8.17 | 467 | 20.4 | 4 | 10.66 / 11.18 |
| sf_hot | 140.1 | 142.7 | 1.8 | -1.13 | 65.05 | 8.45 | 365 | 18.6 | 3 | none |
| fs_cold | 167.6 | 171.3 | 2.2 | -0.82 | 66.10 | 7.58 | 303 | 15.2 | 4 | 3.66 / 3.86 |

The fitted poles count the dominant pole, and the doublet column gives the closest real pole and zero below the unity-gain frequency. The model now follows the transistor row within 4 % at every corner, and model_settling reads 3.6 % at tt. At fs_cold the model's error is +1.07, +1.22, +0.73 and +0.23 per mille of the step at 100, 120, 150 and 200 ns after the edge, against +0.78, +1.19, +0.78 and +0.27 in the row (both read from the raw files of the fs_cold run above), so the model overshoots and returns as the transistors do.

What the pinned form lacked was the loop's shape between the dominant pole and the crossing: at fs_cold the level shifters' doublet, and at every corner a mid-band loop gain 0.3 to 1.0 dB below what the pinned form gives, most at ss_cold and sf_hot. The model is still 1.8 to 3.9 % fast at four corners and 0.5 % slow at ss_cold. The lower loop gain at the swing end (A0 51.9 dB at +0.25 V against 55.6 dB balanced at sf_hot) is not in it, because every figure is read at the balanced output.

model_snr holds at the corners where the density at 100 kHz is above 15 nV/rtHz (all but ss_cold in this deck), because the density at 100 kHz is mostly flicker while the band is dominated by the white floor. Moving the lower band edge to 1 kHz would lower snr_db at ff_hot by 1.2 dB with the fitted density, still above the limit. Below about 30 kHz the simulated density rises faster than 1/f, which the fit leaves out.

## Planted fault

`tests/faults/summing_wire_load_unit.patch` types the estimated wire load on both summing nodes as 20 pF instead of 20 fF. The summing-node parasitic read by the bench goes from 1.7 to 21.6 pF at tt and A0 beta from 40.8 to 29.2 dB. `signoff sim signoff/giecol.toml model --corner C` on a patched scratch copy of the project at commit d400c28:

| Corner | sample_err_pct | t_settle_ns | snr_db | Transistor row (ns) | settle_err_pct |
|---|---|---|---|---|---|
| tt | -3.62 | 328.0 | 54.70 | 329.1 | 0.3 |
| ff_hot | -4.51 | 370.9 | 53.44 | 359.3 | 3.2 |

The three model rows fail at both corners, and the model still follows the transistor row.
