# Q of the shifter loop

Each OTA mirror closes a local loop through its level shifter: VD drives the shifter's gate, the shifter's source sets the mirror gate, and M1 returns the current to VD. The row `mirror_local_q` bounds the Q of that loop's pole pair at 0.7.

## What was seen

The first mirror bench broke the loop at the shifter's gate and turned the phase margin at the first 0 dB crossing into a Q. The copy of the shifter that carried the break had its well on VD, so the break also left the shifter's well closed, and a Q read from a margin or from peaking alone cannot go below 0.707 for a closed loop. It read 0.676 at ff_hot in the last full run, a figure that the row could not have judged fairly either way.

## Bench now

The mirror bench holds both summing nodes at 0.4 V and the outputs at the ends of the swing (outp at 0.525 V, outn at 0.275 V), drives a 1 A AC current into VD of each mirror in turn, and reads the current through the source that holds that mirror's output. Nothing inside the OTA is broken or copied. The post script fits a rational function to each complex transfer by least squares (the linear fit of Levy as a start, then scipy's `least_squares` on the relative error) and reports the Q of the lowest complex pole pair. `q_local` is the larger of the two mirrors.

The fit runs from 10 kHz up to where the transfer has fallen 20 dB. Two poles and one zero are tried first. The output current also passes the cascode M4, whose source pole (near 200 MHz at tt) and right-half-plane zero sit only a few times above the pair, so two poles and one zero leave 5 to 6 % rms error on the present design. The fit then takes one more pole and one more zero, which leaves 0.3 % at tt. A fit that still leaves more than 1 % error, or that has a pole in the right half plane, stops the post script.

On a scratch deck of the same circuit at tt, two poles and one zero gave Q from 0.75 to 0.40 as the fit band grew from the 3 dB to the 40 dB point, while the fit with the cascode's pole and zero gave 0.64 to 0.67 over the same bands. The Q of the mirror gate's own transfer, which has no cascode in it, fitted with two poles and one zero, came out at 0.61 to 0.64.

## Results

`signoff sim signoff/giecol.toml mirror --corner C` on the present design:

| Corner | q_local_a | q_local_b | f_local_mhz |
|---|---|---|---|
| tt | 0.659 | 0.663 | 37.8 |
| ss_cold | 0.661 | 0.664 | 39.0 |
| ff_hot | 0.664 | 0.664 | 34.9 |
| sf_hot | 0.665 | 0.668 | 30.5 |
| fs_cold | 0.606 | 0.610 | 44.3 |

Every corner meets the row. One run takes under a second.

## Gate response instead of output current

With the companion at five times its width and current (note on over-range recovery), the fit of the output current stopped at every corner: 3.6 to 4.1 % rms error with one zero and two poles and 1.4 to 1.6 % with two and three (`signoff sim signoff/giecol.toml mirror --corner C`). Fits of higher order left a pole in the right half plane. The output current also carries the companion's path (VD, M5, the cascode gate, M4, VD2 and M2's drain conductance), whose pole-zero pair now falls near the shifter loop's poles. Runs of the schematic at tt with one change each showed that the wider M5 and its higher current both cause it.

The bench now reads the mirror gate (vga, vgb), which sees the shifter loop's poles but not the cascode path. Its fit with two zeros and three poles leaves 0.2 to 0.7 % rms error at every corner. On the design with the companion at one time, where both fits work, the gate read a Q of 0.47 at tt (two real poles at 94 and 193 MHz) where the output current read 0.28 (poles at 8.6 and 94 MHz, the lower one the cascode path's), so the gate gives the shifter loop's own pair.

Final design, `signoff sim signoff/giecol.toml mirror --corner tt,ss_cold,ff_hot,sf_hot,fs_cold` on the extracted core:

| Corner | q_local_a | q_local_b | f_local_mhz |
|---|---|---|---|
| tt | 0.592 | 0.592 | 37.5 |
| ss_cold | 0.596 | 0.600 | 39.7 |
| ff_hot | 0.589 | 0.571 | 33.1 |
| sf_hot | 0.586 | 0.571 | 31.3 |
| fs_cold | 0.598 | 0.603 | 46.8 |

The larger M5 gate on VD turned the shifter loop's two real poles into a complex pair near 31 to 47 MHz, which still meets the row.
