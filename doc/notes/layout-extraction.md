# Extraction of the drawn core

`make layout` builds the netlists that every bench simulates for giecol_ota and giecol_cmfb. Magic extracts the flattened GDS, capacitance only (`layout/extract.tcl`). `layout/wells.py` measures the n-wells in the GDS, and `layout/merge.py` merges the parallel fingers into the schematic's instances and adds the wells. Four faults of the first version were fixed here.

## Device order

The merge sorted its device groups by the text of their keys, and each key held a frozenset of the drain and source nets. The text of a set follows Python's string hash, which changes with every process, so every build wrote the MOS lines in a new order. The kit's mismatch draws go to devices in netlist order, so with fixed seeds the offset spread still moved from build to build (0.53 to 0.56 mV).

The keys now hold sorted tuples, and the netlist is written in a fixed order:

- the named devices in the order of the schematic (`ip/CELL.sp`), MOS and passives alike,
- then the spares (shorted dummies), named XL1, XL2 and so on, in the order of their sorted keys,
- then the well capacitors, the wiring capacitors and the bleed resistors of floating nets.

Magic itself writes its capacitors in a new order on every run (two extractions of one GDS differed from line 2128 on). The merge sums each pair of nets with `math.fsum` and writes the pairs sorted, so this does not reach the netlist. The passives are matched to schematic names in sorted order, not Magic's. Two builds from a clean `build/layout` gave byte-identical netlists for both cells. The GDS files differ only in their time stamp.

`tests/test_merge.py` merges a generated extraction with eight groups under `PYTHONHASHSEED` 1 and 2, in subprocesses, and compares the outputs byte for byte. The merge before this change gave two different outputs on that case.

## pre_layout

The merge wrote `pre_layout=0` on every MOS line. It now keeps the kit's default (`pre_layout=1`), and the tests check that no MOS line of either netlist sets it.

In the SG13G2 models, `pre_layout=1` lengthens the overlap by about 9 nm to stand for the gate-to-contact capacitance of a drawn device, and in PSP the overlap length also scales the overlap tunnelling current. `layout/decks/pre_layout.sp` holds one pair instance (sg13_lv_pmos, w=256u l=0.25u ng=32, as in `ip/giecol_ota.sp`) at mos_ff, 85 C, with VGS = -0.26 V and VDS = -0.52 V (source and bulk 0.66 V, gate 0.40 V, drain 0.14 V). Run by hand with the kit's `.spiceinit` and `PDK=ihp-sg13g2`:

| Operating point | Kit default | pre_layout=0 |
|---|---|---|
| Gate-source tunnelling, abs(igs) | 175.6 pA | 116.5 pA |
| Gate-drain tunnelling, abs(igd) | 125.0 pA | 78.9 pA |
| Gate-source overlap, cgsol | 106.3 fF | 69.3 fF |
| Gate-drain overlap, cgdol | 95.7 fF | 62.4 fF |

`pre_layout=0` takes about 70 fF of overlap capacitance and a third of the tunnelling current off each instance, so about 280 fF from the four instances on each summing node. Magic's wiring on each summing node is about 120 fF in all, much less than what the setting takes off, so it flattered noise and settling.

## N-well capacitance

Magic's capacitance-only extraction gives no well to substrate capacitance, and its tech file marks the values as missing. The kit's documents give none either: "SG13G2 Process Specification" Rev. 1.2, section 2.17 "Parasitic Capacitances", lists only metal to active, metal to substrate and metal to metal. The only model of an n-type region to the p-substrate in the kit is `ddnwpsub` in the ngspice `diodes.lib`, the outer junction of the isolation box. We take its capacitance data at xd = 0 (the p-well beside the edge, as it is here):

| Part | Model in ddnwpsub | Value at zero bias |
|---|---|---|
| Area | doutcaparea_mod, cj | 70.13 aF/um2 |
| Perimeter | doutcaparea_mod, cjsw | 471.30 aF/um |
| Corners | doutcapcorner_mod, cjsw on 14.4 um | 5.61 fF a well |

The instance itself was tried first (`XNW1 vda vss ddnwpsub ab=4036.15p pb=270.4u`), so that the capacitance would follow the bias. The sign-off's pex refused it: `ERROR pex 0 of 1 items passed` with `error giecol_ota: XNW1 has 2 nodes, and ddnwpsub is not defined`. Each well is therefore a linear capacitor to vss at the junction's zero-bias value, which is the largest the junction takes. `layout/decks/well_cap.sp` runs the kit's ddnwpsub on the VD well:

| Well bias | -20 C | 27 C | 85 C |
|---|---|---|---|
| 0 V | 360.0 fF | 416.1 fF | 487.1 fF |
| 0.14 V | 331.8 fF | 373.0 fF | 400.4 fF |
| 0.4 V | 296.4 fF | 324.5 fF | 329.6 fF |
| 0.8 V | 262.2 fF | 281.9 fF | 277.8 fF |

The model has no corner parameters. At 27 C the netlist's value is 12 % over the model's at 0.14 V (about VD) and 48 % over at 0.8 V. At 85 C and zero bias it is 15 % under.

`layout/wells.py` reads each GDS with KLayout's Python module, joins every n-well to its taps (n+ active inside the well, clear of poly) and through contacts, metals and vias to the labelled nets, and writes each merged well's net, area and perimeter. A well that reaches no named net stops the build. The merge writes one capacitor a well, `CNWn NET vss`, and stops on a well whose net no device has.

| Cell | Well | Net | Area | Perimeter | Capacitance |
|---|---|---|---|---|---|
| giecol_ota | shifters and companions, side A | vda | 4036.2 um2 | 270.4 um | 416.1 fF |
| giecol_ota | shifters and companions, side B | vdb | 4036.2 um2 | 270.4 um | 416.1 fF |
| giecol_ota | input pair | vsp | 2158.1 um2 | 220.9 um | 261.1 fF |
| giecol_ota | tail and bias sources | vdd | 2368.5 um2 | 270.6 um | 299.2 fF |
| giecol_ota | output sources and cascodes | vdd | 1151.4 um2 | 244.6 um | 201.6 fF |
| giecol_cmfb | DDA islands, two a net | sa1, sa2, sb1, sb2 | 26.0 um2 each | 21.7 um each | 17.7 fF each |
| giecol_cmfb | tails, folding mirror, diode | vdd | 485.4 um2 | 88.4 um | 81.3 fF |

The wells add 1594 fF to the OTA and 223 fF to the CMFB. `signoff run signoff/giecol_ota.toml --only drc,lvs,pex -j 2` passed with `giecol_ota.wiring_fF=6687.8` (5092 before), and the same for giecol_cmfb with 801.04 fF (578 before).

## Summing-node wires

Both pair rows ran their four buses in the order cinp, cinn, vda, vdb from the bottom up, so cinn lay beside vda in both rows and cinp never beside vdb. The second row now takes cinn, cinp, vdb, vda. With its devices in BAAB under the first row's ABBA, the second row is the first one's image with sides A and B exchanged, so each coupling of one side has its twin on the other. Device sizes and counts are unchanged.

Couplings in `build/layout/giecol_ota.spice`. The summing nodes' whole wiring capacitance went from 110.3 fF (cinp) and 127.8 fF (cinn) to 119.9 fF each.

| Pair of nets | Before | After |
|---|---|---|
| cinn, vda | 12.66 fF | 7.09 fF |
| cinp, vdb | 1.45 fF | 7.00 fF |
| cinp, vda | 40.71 fF | 44.22 fF |
| cinn, vdb | 47.68 fF | 44.07 fF |
| cinp, cinn | 12.63 fF | 13.54 fF |
| vda, vdb | 15.08 fF | 15.76 fF |

`tests/test_extraction.py` builds the layout through make when it is out of date and requires each twin within 10 % of the other. `make test` now runs `layout` before `pytest`. After the change, `signoff run signoff/giecol_ota.toml --only drc,lvs -j 2` and the same for giecol_cmfb passed, and `make rules` gave `lub_misses = 0` and `wide_metal_misses = 0`.

## Figures on the new extraction

One run each of `signoff sim signoff/giecol.toml BENCH --corner CORNER -j 1` on this extraction (no pre_layout, wells, mirrored buses). The earlier extraction is a clean clone of the earlier merge without pre_layout=0. The column with pre_layout=0 is the same command on this branch before the change.

| Bench, corner | Figure | pre_layout=0 | Earlier, kit default | Now |
|---|---|---|---|---|
| row, tt | t_settle_ns | 109.43 | not given | 121.71 |
| row, tt | gain | 3.9639 | 3.9610 | 3.9610 |
| row, tt | vocm_err_mv | 3.3075 | not given | 3.3036 |
| row, fs_cold (wcs passives) | t_settle_ns | not run | 198.1 | 197.25 |
| row, fs_cold (wcs passives) | gain | not run | not given | 3.9657 |
| row, fs_cold (wcs passives) | vocm_err_mv | not run | 25.36 | 25.31 |
| noise, tt | vn_in_nv | not run | 17.64 | 17.67 |
| noise, ff_hot | vn_in_nv | not run | 22.81 | 22.86 |

The wells and the mirrored buses move these figures by less than 0.5 %. The row at fs_cold still misses its common-mode limit (20 mV), and noise still misses 15 nV/rtHz at both corners, as before. The run folders' `cells.spice` held the new netlists (14 well capacitors, no pre_layout).
