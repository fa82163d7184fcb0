# OTA layout

The OTA is drawn by `layout/giecol_ota.tcl` with the same row, bus and trunk helpers as the CMFB (`layout/wires.tcl`). The cell is 51211 um2 (the figure `giecol_ota.area_um2` of `signoff run signoff/giecol_ota.toml --only drc,lvs,pex -j 1` on the present sizes; the first drawing was 38533 um2). It is drawn for the sizes of `ip/giecol_ota.sp` as committed, with the finger widths, lengths and counts as variables at the top of the script.

## Floorplan

The two sides are mirror images about a vertical axis. Side A holds the devices of outp and vda, side B those of outn and vdb. The shared trunks (vsp, vss, vdd) run on Metal4 along the axis, and each side's trunks lie beside them, at mirrored positions. Nets of the two sides that have the same role share a bus height, one segment on each side.

| Band, bottom up | Contents |
|---|---|
| output | XMOx1 to XMOx4 and XMCx of each side in one diffusion, ten units of source, four cascodes, source (vra, vsa, outp, vsa, outp, vsa, vra), on the vdd well; XRSx beyond the outer end |
| cascodes 1 to 6 | XM4x, 37 fingers a side a row, 19 in the last |
| mirrors | XM1x1, XM1x2, XM2x1 and XM2x2 in two-finger units 1 2 2 1, a dummy at each end of each side |
| shifters 1 to 4 | XM3x, 100 fingers a side a row, on one well a side tied to VD |
| companions 1 to 6 | XM5x, 96 fingers a side a row, in the same well as the shifters |
| tail 1 and 2 | XMT in two rows of 84 fingers with a dummy at each end, XMS3x and XMS5x beside the first row, on the vdd well |
| pair 1 and 2 | XMPA1 XMPB1 XMPB2 XMPA2 over XMPB3 XMPA3 XMPA4 XMPB4, 16 two-finger units each, a dummy at each end of each row, on one well tied to vsp, buses cinp cinn vda vdb in the first row and cinn cinp vdb vda in the second |

The two 4 pF capacitors (XCXA, XCXB) lie over the shifters, one a side. Their top plates reach the VD trunks on TopMetal1, and their bottom plates are joined on Metal5 to the gate trunks (vga, vgb). The shifters' gates are on VD, like their wells, so every gate drops to the well's tap strip.

Each source resistor (rppd, 2 um by 9.6 um) lies along x, 3 um beyond the outer end of its output row and outside the n-well. Its inner head rises on Metal2 to the vra or vrb bus, and its outer head drops to a Metal1 extension of the row's vdd tap strip.

Rows whose finger pitch is under 0.8 um (the pair at l = 0.25 um and the companions at l = 0.35 um) have no room for a gate stub between two contact stubs. Their gate pads are joined on Metal1 in runs of equal gates, and each run rises at its source contacts, which drop to the tap strip on Metal1 and carry no stub. The companions' run drops to the tap beyond the row ends, so their row starts 1.5 um further from the axis than the shifters'.

## Failures met

All were reported by Magic's own rule check in `make layout`, which writes no GDS while it finds an error.

- The first build put the source resistors at the cell's edges, over the vss ring (subcell overlap and Gat.d at x = 0). The script had taken the cascode fingers a unit per source instance (eight) instead of per unit of two sources (four), which drew 100 fingers a side instead of 60. The count is now `n_casc / (2 * n_src)` and must be even.
- The TopMetal1 straps of XCXA and XCXB came 1.2 um apart at the axis (TM1.b needs 1.64 um). The strap of side B now runs 4 um higher.
- With the companions in a row of their own, the inner drop of their gate strap landed at the end of the tap strip (V1.c). Moving the row 0.5 um out put the drop against the via stack of the vda trunk (M2.b, V1.b); 1.5 um clears both.

After these, `signoff run signoff/giecol_ota.toml --only drc,lvs` passed the kit's DRC deck and matched the schematic at the first attempt. `python3 -m giecol.layout_rules build/layout/giecol_ota.gds` gives `lub_misses = 0` and `wide_metal_misses = 0`.

## Extracted netlist

Magic's extraction of this cell holds every finger as its own device: 2124 devices against 41 instances in the schematic. `make layout` therefore also builds the project's own netlist, `build/layout/giecol_ota.spice`, and every configuration names it with `extracted`. It is built by `layout/extract.tcl`, `layout/wells.py` and `layout/merge.py` and differs from the sign-off's extraction as follows (note on the extraction of the drawn core).

- Magic extracts the flattened GDS, capacitance only and with no threshold, as the sign-off's extraction script does. The wiring capacitance is Magic's, with the elements between the same two nets summed into one (5094 fF in all).
- Parallel fingers with the same nets, length and finger width are merged into one device. Widths and finger counts are added, and drain and source areas and perimeters are added by net.
- A merged device takes the name of the schematic instance on the same nets. Where the schematic has several parallel instances (the pair, the mirror halves, the output sources), the merged device is split evenly among them. Probes such as `@n.xo.xm2b1.nsg13_lv_nmos[ids]` then work on the extraction, and each instance keeps its own mismatch draw, as in the schematic.
- Shorted dummies stay in, one merged device a row type (named XL1 to XL3), which the sign-off's LVS drops.
- The MOS lines keep the kit's default `pre_layout`. The named devices come in the schematic's order and the dummies after them, the same on every build.
- Each n-well has its zero-bias junction capacitance to vss, from the kit's ddnwpsub data (1594 fF on this cell, 6688 fF in all with the wiring in the `pex` item).
- Nets that carry only capacitance are held to vss through 1e15 ohm.

The netlist has 44 devices and 5 well capacitors. The sign-off's lvs matched it to the schematic ("41 devices and 9 ports match") and its pex accepted its capacitance.

Magic's own merge was tried on the same GDS in a scratch folder, with `ext2spice merge conservative` and with `aggressive`. Both gave 28 devices, each written as one finger with an `M=` multiplier and that finger's junction areas, under Magic's names (X0, X1, ...), and with the eight pair instances of a side as one device. The benches' probes would find no device in that netlist, so it is not used.

Times and figures at tt, with both drawn cells in the same form. Other simulations shared the machine during these runs.

| Run | Schematic (`--schematic`) | Sign-off's extraction | Own extraction |
|---|---|---|---|
| `signoff sim signoff/giecol_ota.toml ota_loop --corner tt` | 24.0 s, pm_deg 92.44 | 240.8 s, pm_deg 91.45 | 30.2 s, pm_deg 91.64 |
| `signoff sim signoff/giecol.toml row --corner tt` | 10.6 s | 146.6 s | 21.0 s |
| row: gain | 3.9619 | 3.9622 | 3.9639 |
| row: settling | 116.7 ns | 132.2 ns | 109.4 ns |
| row: common-mode error | 3.32 mV | 3.31 mV | 3.31 mV |

The own extraction then wrote `pre_layout=0`. With the kit's default, the wells and the mirrored pair buses, the row at tt reads gain 3.9610 and settling 121.7 ns. The supply current read 0.887 mA in all three. The settling time moves by more than the other figures between the two extractions, which hold the same total widths, junction areas and capacitance. We have not traced that difference.

`signoff sim signoff/giecol.toml loop --corner tt` stops after 21 s at the bench's operating-point check, on the schematic (`--schematic`) as on the extraction. It reads vdd - vcmfb = 0.728 V against its window of 0.25 to 0.57 V and a tail current of 347 uA against 110 to 240 uA. The window predates the degenerated output sources and the 340 uA tail, so the loop bench has to be brought up to the new operating point before it can be timed. A scratch copy of the deck that `signoff sim` had written, with the window widened to 0.80 V and 400 uA and nothing else changed, was run by ngspice at tt:

| Netlist of the loop scratch deck | Time | pm_deg | cm_pm_deg |
|---|---|---|---|
| schematic | 277 s | 92.44 | 57.33 |
| own extraction | 251 s | 91.70 | 53.95 |
| sign-off's extraction | 2810 s | 91.48 | 52.87 |

The loop bench holds two copies of the OTA and the CMFB, so on the sign-off's extraction it simulates about 4600 devices of the two cells. That run used the netlists that `signoff extract` writes with the `extracted` keys left out.

The offset bench also stops on both netlists. `signoff sim -j 1 signoff/giecol.toml offset --corner tt --samples 2` failed in its post script on both samples, because the settling of the bus before the pixel step left 29 uV rms against the fitted exponential (limit 10 uV). With `--schematic` the same run left 10.8 uV and failed the same way. The two samples took 31.3 s on the own extraction and 25.5 s on the schematic. The offset bench now reads the bus move as a plain difference, with no fit (note on the bus settling in the offset bench).

The note on CI time puts a whole run of the models configuration on the schematic at about 67 min of CPU time. The own extraction took 0.9 to 2.0 times the schematic's time in the runs above, so we expect a whole run on it to stay under 20 min of wall time on 8 cores. The sign-off's extraction took 10 to 14 times the schematic's time in the same runs.

## Extraction against the schematic

`signoff sim signoff/giecol_ota.toml ota_loop --schematic` at each corner against the whole run `signoff run signoff/giecol_ota.toml -j 2` on the own extraction:

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 92.4 deg | 91.6 deg |
| ss_cold | 93.8 deg | 92.8 deg |
| ff_hot | 90.4 deg | 89.5 deg |
| sf_hot | 93.4 deg | 93.0 deg |
| fs_cold | 93.7 deg | 93.1 deg |

The extraction costs 0.4 to 1 degree of differential margin.

The whole run ended `SIGNOFF PASS giecol_ota` in 104 s. The worst margin is 89.5 deg at ff_hot (limit 60), and lvs caught the planted fault (`tests/faults/ota_mirror_unit_drain.patch`, one mirror unit in four wired as M2).
