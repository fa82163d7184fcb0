# OTA layout

The OTA is drawn by `layout/giecol_ota.tcl` with the same row, bus and trunk helpers as the CMFB (`layout/wires.tcl`). The cell is 170 um by 127.2 um (21635 um2, the figure `giecol_ota.area_um2` of `signoff run signoff/giecol_ota.toml`). It is drawn for the sizes of `ip/giecol_ota.sp` as committed, with the finger widths, lengths and counts as variables at the top of the script.

## Floorplan

The two sides are mirror images about a vertical axis. Side A holds the devices of outp and vda, side B those of outn and vdb. The shared trunks (vsp, vss, vdd) run on Metal4 along the axis, and each side's trunks lie beside them, at mirrored positions. Nets of the two sides that have the same role share a bus height, one segment on each side.

| Band, bottom up | Contents |
|---|---|
| output | XMOx and XMCx of each side in one diffusion, units of source, cascode, cascode, source, on the vdd well |
| cascodes 1 and 2 | XM4x, 32 fingers a side a row |
| mirrors | XM1x1, XM1x2, XM2x1 and XM2x2 in two-finger units 1 2 2 1, a dummy at each end of each side |
| shifters 1 to 5 | XM3x, 90 fingers a side a row, XM5x beside the last row, on one well a side tied to VD |
| tail | XMT with a dummy at each end, XMS3x and XMS5x beside it, on the vdd well |
| pair 1 and 2 | XMPA1 XMPB1 XMPB2 XMPA2 over XMPB3 XMPA3 XMPA4 XMPB4, a dummy at each end of each row, on one well tied to vsp |

The two 1.5 pF capacitors (XCDA, XCDB) lie over the shifters, one a side. Their bottom plates are joined on Metal5 to the vss trunk, and their top plates reach the VD trunks on TopMetal1. The shifters' gates are on VD, like their wells, so every gate drops to the well's tap strip.

Rows whose finger pitch is under 0.8 um (the pair at l = 0.25 um and the companions at l = 0.35 um) have no room for a gate stub between two contact stubs. Their gate pads are joined on Metal1 in runs of equal gates, and each run rises at its source contacts, which drop to the tap strip on Metal1 and carry no stub. The companions' run drops to the tap beyond the row ends.

## Failures met

All four were reported by Magic's own rule check in `make layout`, which writes no GDS while it finds an error.

- Magic's rule check found 3456 Metal2 spacing errors (M2.b) in the pair and companion rows, where gate and contact stubs stood 0.32 um apart. The strapped gates above removed them.
- The output band's n-well came 0.2 um from the vss ring (NW.f needs 0.24 um). The first band now starts 2 um above the ring, and the axis keeps 3.5 um beyond the widest half.
- A bus with a trunk but no stub in its band (vca in the first shifter rows) left a lone Metal3 via pad under M3.d. Such buses are now skipped.
- The strapped dummies' drops fell beyond the end of the tap strip, which left them unconnected (M1.d, V1.c). The tap strips now reach 1 um past the row ends.

After these, the first GDS passed the kit's DRC deck and matched the schematic (`signoff run signoff/giecol_ota.toml --only drc,lvs`). The estimated wire loads were deleted from `ip/giecol_ota.sp`.

## Extraction against the schematic

`signoff sim signoff/giecol_ota.toml ota_loop`, on the extraction and with `--schematic` (without the former wire loads):

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 86.9 deg | 83.4 deg |
| ff_hot | 84.5 deg | 80.8 deg |

The whole run `signoff run signoff/giecol_ota.toml` gave 80.8 deg at ff_hot (worst, limit 60) and 83.4 to 86.5 deg elsewhere, and lvs caught the planted fault (`tests/faults/ota_mirror_unit_drain.patch`, one mirror unit in four wired as M2).

The extraction holds every finger as its own device, 1382 of them against 35 lines in the schematic. One corner of `ota_loop` took 3 to 5 minutes on it against about 30 s on the schematic, and every row of `signoff/giecol.toml` now simulates this netlist. `signoff sim signoff/giecol.toml row --corner tt` took 91 s with both drawn cells extracted against 12 s with `--schematic`. Its figures hardly moved: settling 118.0 ns against 115.7 ns, gain 3.967 and common-mode error 7.7 mV on both.

## Resizing

A scratch build of the script with 48 fingers of 8 um in each pair instance, a 168-finger tail and 10 um by 2 um mirror fingers gave a layout without Magic rule errors (170 um by 148 um). The tail splits into rows of `tail_row` fingers. Degeneration resistors in the output sources, or source and cascode fingers of different lengths, need new lines in the output band, because that band draws both devices in one diffusion.
