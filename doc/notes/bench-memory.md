# Memory bench: reset memory and over-range recovery

The memory bench (`benches/memory.sp`, read by `benches/post_memory.py`) tells how much of one row is left in the next. It runs two rows through the top level, with the pixel through 2 kohm a side, 1 ns edges and the row bench's loads. Both resets last 200 ns. The second row is the row bench's normal row, a +125 mV differential step 300 ns after its release. Only the first row's pixel step changes from run to run, and each run is its own transient from the operating point, so each loads the mode at its own first rising edge of rst.

| Time | Event |
|---|---|
| 11 to 211 ns | first reset |
| 311 ns | first row's step: 0 (dark), +125 mV (output to +0.25 V), +0.4, +1, -0.4 or -1 V differential |
| 561 to 761 ns | second reset; the pixel returns to its reset level as it starts |
| 1061 ns | second row's step, +125 mV |
| 1311 ns | row sample, 250 ns after the edge |

The dark run is the reference: the same row run alone. The first step of each run is checked against its raw file's name, and a reset shorter than 200 ns stops the post script.

## Figures

| Figure | Row | Meaning |
|---|---|---|
| reset_mv | reset_memory, at most 0.25 mV | second row's black level after the +125 mV row against that after the dark row |
| overrange_mv | overrange_memory, at most 0.5 mV | worst of the black-level and row-sample differences of the four clipped runs against the dark run |
| up400_black_mv, up400_sample_mv, and likewise for up1000, down400, down1000 | | each clipped run's differences, signed |
| up400_gate_gap_mv, and likewise | | largest distance of a cascode gate (vca, vcb) from its dark-run level at the second release |
| gate_dark_low_mv, gate_clip_low_mv | | lowest cascode gate voltage from the first rst edge on, dark run and clipped runs |

The black level is the mean over the 20 ns before the second row's pixel edge, and the row sample the mean over the 20 ns before 250 ns after it. The amplifier does its own correlated double sampling on Cin, so a readout converts the output once, at the row sample, and that is what a sensor designer reads as the row's value. The black level is the row's offset, which a calibration on dark rows reads, so the row takes the worse of the two. On the present design they agree within 1 mV at every corner run, because the error is stored on Cin at release and hardly moves through the row.

Both signs of clip are run because they differ: at tt, -0.4 V leaves 7.2 mV and +0.4 V 2.5 mV. A -1 V step takes inn to 0.9 V and inp to -0.1 V at the source.

## Figures on the first design

`signoff sim signoff/giecol.toml memory --corner C -j 1` on the extracted core of the OTA before its over-range repair (OTA and CMFB from `make layout`). The repaired design's figures are in the note on over-range recovery.

| Figure | tt | sf_hot | fs_cold |
|---|---|---|---|
| reset_mv (at most 0.25) | 0.0018 | 0.0166 | 0.0964 |
| overrange_mv (at most 0.5) | 11.53 | 53.90 | 1.68 |
| up400_black_mv | 2.53 | 12.74 | 0.74 |
| up1000_black_mv | 11.01 | 53.90 | 1.68 |
| down400_black_mv | -7.17 | -45.71 | -0.90 |
| down1000_sample_mv | -11.53 | -52.68 | -1.42 |
| gate_dark_low_mv | 334.9 | 326.9 | 334.2 |
| gate_clip_low_mv | 171.1 | 110.4 | 234.5 |
| up1000_gate_gap_mv | 50.1 | 147.8 | 3.9 |
| CPU time, s | 65 | 63 | 69 |

On that design the reset memory was met everywhere and the over-range row missed at every corner run, worst after the +1 V step at sf_hot.

As a check of the bench, a hand copy of the tt deck with the second reset cut to 100 ns (release at 661 ns, pixel edge at 961 ns) read a reset memory of 0.649 mV, the 0.65 mV that the design review found with 100 ns resets.
