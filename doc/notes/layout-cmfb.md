# CMFB layout

The CMFB is drawn by `layout/giecol_cmfb.tcl`, which places the kit's Magic generators and draws its own wires. `make layout` runs Magic in batch, writes `build/layout/giecol_cmfb.gds` and then adds the rppd's EXTBlock layer (`layout/extblock.py`). The cell is 76 um by 130.2 um (9909 um2, the figure `giecol_cmfb.area_um2` of `signoff run signoff/giecol_cmfb.toml`).

## Floorplan

Every device row is one generator cell with its fingers' gates contacted at the top. Below each row lies a tap strip on the row's rail net, and the contacts on that net drop to it on Metal1. Every other contact and every gate rises on Metal2 to a Metal3 bus above the row, and the buses reach Metal4 trunks in a channel on the left edge. The cell is ringed by a p-tap on vss.

| Band, bottom up | Contents |
|---|---|
| loads 1 to 4 | XMNX, XMNY, XMNM and XMNMY in two-finger units (l = 2 um), one even spread of all 41 units cut into rows of 11, 10, 10 and 10, every other row reversed, a dummy finger at each end, buses at a 1.5 um pitch |
| clamp | XMNS, XMKA, XMKB |
| resistors | XRA and XRB along x, one a band, heads on Metal2 |
| DDA 1 and 2 | each half of each DDA device (two fingers of 5 um) in its own n-well tied to its source: A1 A2 B1 B2 over A2 A1 B2 B1 |
| tails | the four tails as two-finger units A1 A2 B1 B2 B2 B1 A2 A1, a dummy at each end, on the vdd well |
| fold and diode | XMPW and XMPWM in one diffusion, XMPD and XMPDC stacked in another, XMPZ |
| capacitors | XCFA and XCFB, bottom plates joined on Metal5 to vcmfb, top plates on TopMetal1 to the outp and outn trunks |

The n-taps of the two PMOS bands are joined by a Metal1 spine at x = 15 um, which carries the vdd label. Every NMOS row has its own p-tap strip 0.6 um below its diffusion, and the strips run into the ring.

## Failures met

The first three were reported by Magic in `make layout`, by its own rule check and its label messages. The others came from `signoff run signoff/giecol_cmfb.toml --only drc,lvs`, whose area figure read 4.99e8 um2 with the oversized boundary, and from `signoff extract signoff/giecol_cmfb.toml giecol_cmfb`.

- Magic's own rule check flagged M1.c1 on every tap strip, because Metal1 ended with the contact area. The tap helper now covers the whole strip with Metal1.
- A trunk with a single bus (vbc) was 0.3 um long and broke M4.d (minimum area). Trunks are now at least 1 um long.
- Port labels placed on a via were moved by Magic onto the via layer. They now sit on Metal4 between two vias, and on Metal1 of the ring and of the vdd spine.
- The first GDS carried a prBoundary 200 times too large, from a FIXED_BBOX property written at 200 units per um. The property was dropped, and the ring sets the cell's extent.
- `signoff extract` refused the resistors: Magic writes rppd without EXTBlock (111/0), so the kit's LVS saw no device. `layout/extblock.py` adds EXTBlock over the pSD and SalBlock of every rppd cell.
- LVS then failed on the estimated wire loads (cparasitic elements, which cannot be drawn). The WIRE LOADS section of `ip/giecol_cmfb.sp` was deleted.

The dummies are shorted to their rail and are dropped by the sign-off's LVS.

## Extraction against the schematic

The first layout had two load rows of 105 um with their buses at the 0.6 um pitch of the other bands. `signoff extract` gave vx 122 fF and vcmfb 110 fF of wiring capacitance, most of it between the parallel buses of vx, vy, vcmfb and vw. At a 1.5 um pitch they fell to 100 fF and 69 fF, and the margin at ff_hot rose from 47.6 to 49.0 deg (`signoff sim signoff/giecol_cmfb.toml cmfb_loop --corner ff_hot`).

The load rows were then cut into four, and the resistors put one a band, which took the cell from 124 um by 107.8 um (13376 um2) to its present size. The same run gave 48.2 deg at ff_hot. Two orderings were changed after `signoff extract` showed outn coupling to vx three times as much as outp did: the DDA bands now carry the vx and vy buses furthest from the output buses, and the vcm trunk lies between the outp and outn trunks.

`signoff sim signoff/giecol_cmfb.toml cmfb_loop` on the schematic (`--schematic`, without its former wire loads) against the whole run `signoff run signoff/giecol_cmfb.toml -j 2` on the final layout:

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 59.3 deg | 57.4 deg |
| ff_hot | 50.6 deg | 48.4 deg |
| ss_cold | | 64.5 deg |
| sf_hot | | 60.5 deg |
| fs_cold | | 60.5 deg |

The extraction costs about 2 degrees of common-mode margin. The worst corner stays ff_hot, 3.4 degrees above the limit of 45. In the same run lvs caught the planted fault (`tests/faults/cmfb_vw_copy_gate.patch`, the XMNMY units' gates on vx).
