# Bus settling in the offset bench

## What was seen

On the OTA redesigned for noise, `signoff sim -j 1 signoff/giecol.toml offset --corner tt --schematic` (30 mismatch samples) gave no value in 18 of the 30 samples. The post script stopped with "settling before the step does not fit an exponential", at 14 to 22 uV rms against its bound of 10 uV, so output_offset, bus_offset_agreement and short_isolation were not measured.

## Cause

The offset bench reads the bus move at the pixel step in input-short mode against the bus's own settling from the pedestal edge, fitted as a + b exp(-t/tau) over the 100 ns before the step. On sample 1 the bus was still 5.2 mV from its final value 100 ns before the step, and it settles with two time constants there. A fit of one exponential missed it by 10.8 uV rms, while one with a second exponential fitted it to 1.5 uV, with time constants of 18.2 ns and 10.6 ns.

## Fix

The fit now adds a second exponential where one misses by more than 10 uV rms. Both time constants must lie within the 100 ns fit window, so a slow drift is not carried forward as settling, and the 10 uV bound is unchanged. Tests check that a two-time-constant settling alone reads zero, that a 0.4 mV step on it reads 0.4 mV to within 2 uV, that one exponential misses that waveform by more than 10 uV, and that settling with a 0.1 mV ripple still fails.

The same 30 samples rerun (`signoff sim -j 1 signoff/giecol.toml offset --corner tt --schematic`) gave a value in every sample:

| Figure | Result | Limit |
|---|---|---|
| vos_out_mv, sigma of 30 samples | 0.511 mV | at most 3 mV |
| bus_err_mv, worst sample (17) | 0.859 mV | at most 1 mV |
| bus_step_mv, worst sample (17) | 0.078 mV | at most 1 mV |

## On the extracted core

With the drawn OTA and CMFB simulated from their extraction, `signoff sim -j 1 signoff/giecol.toml offset --corner tt --samples 2` stopped in both samples, because the two-exponential fit missed the bus by 10.9 uV rms against the 10 uV bound. Over the 30 samples of a clean-clone CI run on the extraction, the fit stayed within 10 uV in only 16 samples with the 100 ns window, and in 29 with a 50 ns window. For a while the bound was raised to 50 uV, which loosened the check, and that change was taken back.

The fit is no longer needed. On the redesigned OTA the bus has settled by the pixel step: the plain difference of the bus over 20 ns before the step and over the last 20 ns of the row read -0.043 to +0.025 mV over those 30 samples, against the 1 mV row. The post script now reads that plain difference, with no fit and no tolerance, and the fit and its tests were removed. Settling still left at the step is read as part of the move, so a slower design shows it in the figure instead of having it fitted away. A test case with a 40 ns time constant reads about 0.25 mV of it on top of a 0.4 mV move.
