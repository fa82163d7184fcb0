# CMFB layout

The CMFB is drawn by `layout/giecol_cmfb.tcl`, which places the kit's Magic generators and draws its own wires. `make layout` runs Magic in batch, writes `build/layout/giecol_cmfb.gds` and then adds the rppd's EXTBlock layer (`layout/extblock.py`). The cell is 124 um by 100.6 um (12483 um2, the figure `giecol_cmfb.area_um2` of `signoff run signoff/giecol_cmfb.toml`).

## Floorplan

Every device row is one generator cell with its fingers' gates contacted at the top. Below each row lies a tap strip on the row's rail net, and the contacts on that net drop to it on Metal1. Every other contact and every gate rises on Metal2 to a Metal3 bus above the row, and the buses reach Metal4 trunks in a channel on the left edge. The cell is ringed by a p-tap on vss.

| Band, bottom up | Contents |
|---|---|
| loads 1 and 2 | XMNX, XMNY, XMNM and XMNMY in two-finger units (l = 2 um), spread evenly over two rows, the second in reverse order, a dummy finger at each end |
| clamp | XMNS, XMKA, XMKB |
| resistors | XRA and XRB along x, heads on Metal2 |
| DDA 1 and 2 | each half of each DDA device (two fingers of 5 um) in its own n-well tied to its source: A1 A2 B1 B2 over A2 A1 B2 B1 |
| tails | the four tails as two-finger units A1 A2 B1 B2 B2 B1 A2 A1, a dummy at each end, on the vdd well |
| fold and diode | XMPW and XMPWM in one diffusion, XMPD and XMPDC stacked in another, XMPZ |
| capacitors | XCFA and XCFB, bottom plates joined on Metal5 to vcmfb, top plates on TopMetal1 to the outp and outn trunks |

The n-taps of the two PMOS bands are joined by a Metal1 spine at x = 15 um, which carries the vdd label. The NMOS tap strips run into the ring, so no N+ area lies more than a band's height (under 6 um) from a tie.

## Failures met

- Magic's own rule check flagged M1.c1 on every tap strip, because Metal1 ended with the contact area. The tap helper now covers the whole strip with Metal1.
- A trunk with a single bus (vbc) was 0.3 um long and broke M4.d (minimum area). Trunks are now at least 1 um long.
- Port labels placed on a via were moved by Magic onto the via layer. They now sit on Metal4 between two vias, and on Metal1 of the ring and of the vdd spine.
- The first GDS carried a prBoundary 200 times too large, from a FIXED_BBOX property given in internal units. The property was dropped, and the ring sets the cell's extent.
- `signoff extract` refused the resistors: Magic writes rppd without EXTBlock (111/0), so the kit's LVS saw no device. `layout/extblock.py` adds EXTBlock over the pSD and SalBlock of every rppd cell.
- LVS then failed on the estimated wire loads (cparasitic elements, which cannot be drawn). The WIRE LOADS section of `ip/giecol_cmfb.sp` was deleted.

The dummies are shorted to their rail and are dropped by the sign-off's LVS.

## Extraction against the schematic

`signoff sim signoff/giecol_cmfb.toml cmfb_loop` on the extraction, and the same with `--schematic` (the schematic without its former wire loads):

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 59.3 deg | 56.6 deg |
| ff_hot | 50.6 deg | 47.6 deg |

The extraction costs about 3 degrees of common-mode margin, mostly through the wiring of vx and vcmfb along the 105 um load rows. The whole run `signoff run signoff/giecol_cmfb.toml` gave 47.6 deg at ff_hot (worst, limit 45) and 56.6 to 63.7 deg at the other corners. The planted fault (`tests/faults/cmfb_vw_copy_gate.patch`, the XMNMY units' gates on vx) was caught by lvs in the same run.
