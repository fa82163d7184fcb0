# CI time

The whole configuration (`signoff run signoff/giecol.toml`, ten benches at five corners, 30 mismatch samples each of the offset and supply-rejection benches, and the planted fault) took 4 min 55 s of wall time and 36 min of CPU time on 8 cores on this machine, the first time it ran end to end. One offset sample (an 800 ns whole-circuit transient) takes about 10 s of one core, so the 30 samples cost about 40 s of wall time on 8 cores. That leaves a wide margin against the 30 minutes that CI aims at, and about 15 minutes on a 2-core machine.

The full run on the design with the reset-phase compensation took 3 min 43 s of wall time and 27 min of CPU time on 8 cores on this machine.

## Benches with swing ends and the new checks

The noise, loop and supply-rejection benches now solve three operating points (the balanced output and both ends of the swing), and every ngspice analysis repeats the 2 us transient that finds its operating point, which costs about 10 s of one core for one copy of the circuit. Times for one corner, each run alone on one core (`signoff sim -j 1`, wall time):

| Bench | Corner | Before | Now | Runs in CI |
|---|---|---|---|---|
| loop | tt | 2 min 3 s | 4 min 9 s | 5 corners |
| loop | ff_hot | | 4 min 56 s | |
| noise | tt | 18 s | 1 min 14 s | 5 corners |
| psrr, one sample | tt | | 1 min 29 s | 30 samples |
| offset, one sample | tt | about 10 s | 11.5 s | 30 samples |
| offset, 30 samples | tt | | 5 min 44 s | |
| psrr, 30 samples | tt | | 32 min 3 s | |
| mirror, dcop, switch | tt | | about 1 s each | 5 corners |
| row | tt | | 11 s | 5 corners |

The 30 offset samples cost about 6 min of one core, so about 43 s of wall time on 8 cores. The supply-rejection bench is now the largest item: its 30 samples took 32 min of one core, about 4 min of wall time on 8 cores. The loop bench (4 to 5 min a corner) is now the longest single run. Together the changes add roughly 40 min of CPU time to the 27 min of the last full run, so a full run on 8 cores should take under 10 min of wall time before the drawn core's extraction. A full run was not made here. These times were taken while other simulations shared the machine (load average about 5.5 on 8 cores), so they are on the high side.

The clean-clone CI run on the drawn core (`.ci/run` with an empty HOME, every configuration, both cells built and extracted by Magic, 30 samples each of the offset and supply-rejection benches) took 549 s of wall time on 8 cores on this machine. The models configuration's spec check took 428 s of it. The benches simulate the merged extraction of the drawn cells, which runs in about one to two times the schematic's time; the sign-off's own extraction of every finger took ten to fourteen times as long (note on the OTA layout).

The clean-clone run after the extraction, mirror and over-range repairs (commit 14d0f68, `.ci/run` with an empty HOME, with the memory bench of two-row transients at five corners added) took 863 s of wall time on 8 cores on this machine. The models configuration's spec check took 561 s of it and its three planted faults 154 s.

The clean-clone run after the common-mode margin repair (commit 5755814, `.ci/run` with an empty HOME) took 1999 s of wall time and 191 min of CPU time on 8 cores, over the 30 minutes that CI aims at. The models configuration's spec check took 1322 s of it and its three planted faults 321 s. The loop bench ran 513 to 562 s a corner, the longest single runs, with two more ac analyses in its reset phase than before. The machine itself was slower than at the earlier measurements: the row bench at tt, alone on an idle machine, took 16 s against 11 s in the table above, and run side by side the same bench took 27 s on the circuit before the repair and 25 s after it. A second clean-clone run, of commit f22c7b8 with the same circuits and benches, took 1957 s and gave the same values digit for digit.
