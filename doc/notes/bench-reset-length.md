# Benches: 200 ns resets

A reset must last at least 200 ns, or the next row remembers the last (note on the memory bench). Every bench that resets a row now holds rst high for 200 ns, and the offset and memory post scripts stop on a shorter reset.

| Bench | Before | Now |
|---|---|---|
| offset | 100 ns resets, released at 111 and 501 ns, pixel step at 700 ns, 800 ns long | 200 ns resets, released at 211 and 701 ns, tm0 rising at 450 ns, pixel step at 900 ns, 1000 ns long |
| biasobs | 100 ns resets at 11, 301 and 701 ns, 1000 ns long | 200 ns resets at 11, 401 and 801 ns, every mode change and window 100 ns later, 1200 ns long |
| model_slew (model bench) | 100 ns reset, pixel step at 211 ns | 200 ns reset, pixel step at 311 ns |
| row, memory | 200 ns | unchanged |

The release-to-read times of each bench are kept, so only the reset grows. The start-up bench's 4 ns rst pulse in its amplify-phase copy only loads the mode, and it stays as it is with a comment saying so. The other copies hold rst high. The loop, noise, psrr, ota_loop, cmfb_loop and model_ac decks hold rst at a DC level, and `giecol/model_bench.py` writes no reset timing of its own, since it runs model_ac.sp, model_slew.sp and row.sp as they are.

## Figures before and after

Offset, `signoff sim signoff/giecol.toml offset --corner tt -j 4` (30 samples, extracted core), with the 100 ns deck and then the 200 ns deck:

| Figure | 100 ns resets | 200 ns resets | Limit |
|---|---|---|---|
| output offset, sigma | 0.551 mV | 0.551 mV | at most 3 mV |
| bus against output offset | 0.776 mV (sample 19) | 0.158 mV (sample 18) | at most 1 mV |
| bus move at the pixel step | 0.043 mV (sample 18) | 0.079 mV (sample 17) | at most 1 mV |
| CPU time, 30 samples | 251 s | 259 s | |

The bus agreement was mostly the bench's own history, as the design review had found. The bus move rose because the step now falls on a slow tail of the bus after release, which the post script reads as part of the move: a hand run of sample 1 with the pixel held at its reset level gave the same bus to 0.1 uV at every time read from 880 to 1000 ns, a drift of 0.061 mV over the 100 ns after the step time.

Bias-observe, with the figures before from hand runs of the previous deck under the same corner's models and the figures after from `signoff sim signoff/giecol.toml biasobs --corner C -j 1`:

| Figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| bus_vbp_err_mv | 0.0335 | 0.0335 | 0.861 | 0.873 |
| bus_vd_err_mv | 2.362 | 2.349 | 4.611 | 4.577 |
| vbp_kick_mv | 1.873 | 1.994 | 2.698 | 2.882 |
| ngspice CPU time at tt, s | 9.3 | 9.8 | | |

The model's slew deck, hand runs at tt before and after: 44.463 and 44.460 V/us, 16.8 and 21.4 s of CPU time. `signoff sim signoff/giecol.toml model --corner tt -j 1` then read a model settling time of 105.6 ns, a row-sample error of -0.90 % and 3.49 % against the transistor row.
