# CI time

The whole configuration (`signoff run signoff/giecol.toml`, ten benches at five corners, 30 mismatch samples each of the offset and supply-rejection benches, and the planted fault) took 4 min 55 s of wall time and 36 min of CPU time on 8 cores on this machine, the first time it ran end to end. One offset sample (an 800 ns whole-circuit transient) takes about 10 s of one core, so the 30 samples cost about 40 s of wall time on 8 cores. That leaves a wide margin against the 30 minutes that CI aims at, and about 15 minutes on a 2-core machine.

The full run on the design with the reset-phase compensation took 3 min 43 s of wall time and 27 min of CPU time on 8 cores on this machine.
