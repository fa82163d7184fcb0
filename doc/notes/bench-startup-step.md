# Start-up bench: time step through the supply ramp

## What was seen

With the netlist of giecol_ctrl that the flow gives (note on the control flow), `signoff sim signoff/giecol.toml startup --corner ss_cold` stopped at 675.6 ns with "timestep too small" at node ibias_ramp. The same bench ran at tt, ff_hot, sf_hot and fs_cold (0.232, 0.224, 0.268 and 0.283 us), and with the hand-written netlist it had run at ss_cold (0.279 us).

## Cause

We reran the failing deck as a scratch copy that saved every node. In its last accepted steps, as the ramp copy's supply passed 0.73 V, the outputs of the two tie cells and the inner nodes of both mode flops moved by 37 to 38 mV a step while nothing else moved. That is the regeneration of the tie cells and flops as they power up, and with steps of up to 10 ns ngspice stepped into it and could not recover. The same scratch deck ran through without the extracted wire capacitances of giecol_ctrl, or with `rshunt=1e12`, or with a maximum step of 2 ns, so the stop is numerical and not a start-up fault.

## Fix

The bench's transient now takes a maximum step of 2 ns. `signoff sim signoff/giecol.toml startup` with the flow's netlist then gave:

| Corner | Start-up (us) | Wall time of the bench |
|---|---|---|
| ss_cold | 0.279 | 77 s |
| tt | 0.231 | 73 s |
| ff_hot | 0.221 | 74 s |
| sf_hot | 0.268 | 72 s |
| fs_cold | 0.276 | 75 s |

The scratch deck at ss_cold took 37 s with the 10 ns step (hand-written netlist) and 70 s with the 2 ns step.
