# Output start-up clamp in the CMFB

## Design

With both outputs and both summing nodes at the supply, the OTA pair is off and the CMFB can only turn the output sources off. The clamp in giecol_cmfb senses the output-side current sum of the DDA (node vx). XMNS, one tenth of the vx diode, holds node vz near 0 V while that sum is normal. When both outputs are far above vcm the sum collapses, the weak pull-up XMPZ lifts vz, and XMKA and XMKB pull both outputs down. In normal operation vz sits at 3 to 5 mV, so the pull-downs are off.

## What was run

We used a scratch testbench with the real giecol_ota, giecol_bias and giecol_cmfb. A 300 ohm resistor stands in for each reset switch, with Cf of 1 pF across it, Cin of 4 pF to vcm and 2 pF of load per side. Every node starts from .ic with outp, outn, cinp and cinn at vdd, and the run is a 20 us transient.

| Corner | Time to 20 mV of 0.4 V | Output common-mode error at 19.9 us |
|---|---|---|
| tt | 49 ns | 1.6 mV |
| ss_cold | 71 ns | 12.5 mV |
| ff_hot | 68 ns | 15.9 mV |
| sf_hot | 84 ns | 17.1 mV |
| fs_cold | not reached | 23.0 mV |

At fs_cold the outputs recover in about 10 ns, but the settled common-mode error (23 mV) is above the limit. This is the static CMFB error and not a start-up fault. Without the clamp (the pull-down gates tied to vss) the same run at sf_hot takes 3.5 us.

After the CMFB's second round (note on the CMFB balance) the full run's startup row measured every corner: 0.13 to 0.15 us, ff_hot included.
