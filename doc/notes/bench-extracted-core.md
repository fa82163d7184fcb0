# Benches on the extracted core

Once the OTA and the CMFB have their layout keys in `signoff/giecol.toml`, every bench of that configuration simulates signoff's extraction of those two cells instead of their schematics. The extraction keeps the subcircuit's ports and net names (vda, vdb, vgb, vd2b, vsp, vsa, vra and so on), but every finger becomes its own device with a new name (X0, X1, ...), and Magic writes drain and source in either order. A probe on a schematic device, such as `@n.xo.xm1b1.nsg13_lv_nmos[ids]`, then names nothing, and ngspice stops or the measure keeps an old value.

## What read device names

| Bench | What it read | Now |
|---|---|---|
| noise, loop, psrr | current of the tail device in the operating-point check | the OTA's own supply current through a zero-volt source (note on the operating points of the benches) |
| dcop | mirror ratio and VDSAT margins of M1B, M2B, M4B, the tail, an output source and a cascode | a command bench that finds every finger of each role by its nets |
| mirror | current injected at xo.vda and xo.vdb | unchanged, the nets keep their names |
| biasobs | v(xdut.xota.vda), v(xdut.xota.vdb) | unchanged, the nets keep their names |
| noise | per-device listing at 100 kHz | unchanged, `print all` lists whatever devices there are and no figure reads it |

No post script names a device. The drawn-cell loop benches (ota_loop, cmfb_loop) were not part of this change.

## The dcop bench

dcop is a command bench (`python3 -m giecol.dcop`, cells giecol_bias, giecol_ota and giecol_cmfb). At each corner it:

1. flattens the deck `benches/dcop.sp` through the netlist that signoff hands it (`$SIGNOFF_NETLIST`, following its `.include` lines),
2. finds the devices of each role by model, gate net and the two channel nets in either order,
3. writes the run's deck with `$SIGNOFF_HEADER` and the netlist included and probe lines in place of the two `* DEVICE PROBES` comments, and runs ngspice in `$SIGNOFF_DIR`,
4. reads both raw files and prints the figures.

| Role | Model | Channel between | Gate |
|---|---|---|---|
| m1b | sg13_lv_nmos | vdb, vss | vgb |
| m2b | sg13_lv_nmos | vd2b, vss | vgb |
| m4b | sg13_lv_nmos | outn, vd2b | vcb |
| tail | sg13_lv_pmos | vsp, vdd | vbp |
| source | sg13_lv_pmos | vsa, vra | vcmfb |
| cascode | sg13_lv_pmos | outp, vsa | vbc |

The mirror ratio is the current of every M2B finger over that of every M1B finger. A margin is the VDS of the role's own nets minus the VDSAT of one finger, an upright one where there is one. The sums take the magnitude of each finger's `ids`, because the kit's PSP gives a finger with drain and source swapped the same positive `ids` as an upright one. This was seen on the first scratch run below, where summing with a sign read a mirror current of zero. A gate-tied dummy does not match any role, because its gate is on a rail.

The bench exits non-zero when ngspice does, when the ngspice log shows an error, a missing vector or parameter, a singular matrix or an aborted run, and when a role, the netlist, a raw file or a vector is missing. The rows it feeds keep their names and limits.

One figure changed meaning. `source_margin_mv` took the output source's VSD from vdd, but since the sources were degenerated their source is vra, 0.22 V below. At tt it read 284.9 mV before and 58.2 mV now (`signoff sim signoff/giecol.toml dcop --corner tt --schematic`). No row reads it.

## Checks on netlists of the extraction's form

The tests hold two small netlists of the OTA's roles, one in the schematic's form and one in the extraction's (X devices, several fingers a role, drain and source swapped on some, a gate-tied dummy, wire capacitors). Both give the same width in every role, a missing role and a missing netlist or include fail, and a fake ngspice that exits with 1, or prints an error and exits with 0, makes the command fail.

Two scratch configurations (under build/, not committed) give the OTA by a `netlist` key and were run with `signoff sim CONFIG dcop --corner tt`:

| OTA netlist | MOS devices | vd_mv | vd_vd2_mv | mirror_ratio | well_forward_mv | m4_margin_mv | CPU |
|---|---|---|---|---|---|---|---|
| schematic (`signoff/giecol.toml`, `--schematic`) | 37 | 140.51 | 6.461 | 1.0069 | 219.33 | 21.232 | 2.4 s |
| schematic split into one device a finger, every second one swapped | 2108 | 140.51 | 6.461 | 1.0069 | 219.33 | 21.232 | 14.6 s |
| the drawn OTA's extraction by Magic, from the layout as it stood during this change | 2120 | 140.51 | 6.461 | 1.0069 | 219.33 | 21.232 | 13.8 s |

The extraction was compared with `ip/giecol_ota.sp` group by group (model, nets, L, summed W), and it differs only in shorted dummies (40 um of NMOS on vss, 16 um of PMOS on vdd and 32 um on vsp). In it 131 of the 256 M4B fingers and half of every other role have drain and source swapped.

The noise bench ran once on the same scratch configuration (`signoff sim CONFIG noise --corner tt`), with the OTA's extraction and the other blocks as schematics. Its operating-point check passed at the three points of the swing with an OTA supply of 0.713 mA as on the schematic and vdd - vcmfb of 0.7281 V against 0.7283 V. It gave vn_in_nv 16.90 nV/rtHz against 17.31 on the schematic, and wrote a per-device listing of 2.3 MB a point. It took 675 s of CPU against 76 s.

## CPU time of the changed benches

One corner, with at most two simulations sharing the machine (`/usr/bin/time` around `signoff sim ... --schematic`):

| Bench | Corner | CPU |
|---|---|---|
| noise | tt | 76 s |
| loop | tt | 329 s |
| psrr, one sample | tt | 51 s |
| psrr, 30 samples | tt | 1644 s |
| offset, 30 samples | tt | 302 s |
| dcop | tt | 2.4 s, 13.8 s on the extraction |

## The drawn-loop test case

The tests of the drawn-cell loop bench read `tests/cases/loop.raw`, which the case generator stopped writing when the loop bench moved to one raw file per point of the swing, so three of them failed on the merged project. The generator writes it again, with the same differential and common-mode loop gains as before.
