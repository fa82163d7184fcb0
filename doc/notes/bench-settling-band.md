# Settling band and summing-node leakage

## Settling band

The specification's settling row asks for 0.1 % of the final value. The row bench's measurement took 0.1 % of the step instead: the band was 1e-3 times the difference between the final value and the level before the pixel edge, 0.5 mV for the 0.5 V step from -0.25 to +0.25 V. The band is now 1e-3 times the final differential value, 0.25 mV at +0.25 V, which is the stricter reading.

For a single pole the settling time rises from tau ln(1000) to tau ln(2000), about 10 %. The measurement tests use a single pole from -0.25 V to +0.25 V (tau ln(2000)), the same pole shifted to settle at 0.5 V (tau ln(1000), where the two readings agree) and at 0.125 V (tau ln(4000)), and a step that settles at 0 V, where the band is empty and the measurement must fail.

`signoff sim signoff/giecol.toml row --corner C` on the present design, with the same raw file read again with a 0.5 mV band for comparison:

| Corner | final value (V) | band 0.25 mV | band 0.5 mV |
|---|---|---|---|
| tt | 0.2479 | 127.3 ns | 116.0 ns |
| sf_hot | 0.2474 | 157.4 ns | 143.4 ns |

The row still holds at sf_hot, its worst corner in the last full run, with 93 ns to spare. One run of the row bench takes about 11 s.

## Summing-node leakage

With the band at 0.25 mV, a leakage of 0.2 nA into a 1 pF summing node drifts the output by about 0.3 mV between the settling point and the final window, more than the band. The row `summing_node_leakage` is now 80 pA at every corner. The switch bench now reads the leakage with the outputs at 0.525 V and 0.275 V, where the reset switch holds off the 0.125 V that it sees at full scale, in place of 50 mV either way.

`signoff sim signoff/giecol.toml switch --corner C` read 45.7 pA at ff_hot and 2.0 pA at tt, so the row holds. One run takes about a second.

## The planted fault and a row that never settles

The first clean-clone CI run on the drawn core ended SIGNOFF FAIL on its faults check: with the reset switch's gates swapped, the row bench's post script stopped at "output is still outside the settling band in the final window", so the run gave no value at all, and signoff counts a run with no value as a crash, not a catch. The post script now leaves out only the settling time when the output never settles, and still prints the gain, the common mode and the supply current. The settling row then fails as unmeasured, and the function row fails on the gain. The run before that had failed on the same check because the fault patch no longer applied once the end-of-line comment marks of giecol_fbnet had changed; the patch was written again from the present file. `signoff run signoff/giecol.toml --only faults` caught the fault after both changes, and a test case with a ripple on the output checks that the settling time is left out while the gain is still read.
