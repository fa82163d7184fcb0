# CMFB layout

The CMFB is drawn by `layout/giecol_cmfb.tcl`, which places the kit's Magic generators and draws its own wires. `make layout` runs Magic in batch, writes `build/layout/giecol_cmfb.gds`, adds the rppd's EXTBlock layer (`layout/extblock.py`) and builds the netlist that the benches simulate (see the OTA layout note, section Extracted netlist). The cell is 99.1 um by 119.9 um (11873 um2, the figure `giecol_cmfb.area_um2` of `signoff run signoff/giecol_cmfb.toml -j 2`).

## Floorplan

Every device row is one generator cell with its fingers' gates contacted at the top. Below each row lies a tap strip on the row's rail net, and the contacts on that net drop to it on Metal1. Every other contact and every gate rises on Metal2 to a Metal3 bus above the row, and the buses reach Metal4 trunks in a channel on the left edge. The cell is ringed by a p-tap on vss.

| Band, bottom up | Contents |
|---|---|
| loads 1 to 5 | XMNX, XMNY, XMNM and XMNMY in two-finger units (l = 2 um), one even spread of all 52 units cut into rows of 11, 10, 10, 10 and 11, every other row reversed, a dummy finger at each end, buses at a 1.5 um pitch; the odd fingers of XMNM and XMNMY at the two ends of the middle row |
| clamp | XMNS, XMKA, XMKB |
| resistors | XRA and XRB along x, one a band, heads on Metal2 |
| DDA 1 and 2 | each half of each DDA device (two fingers of 5 um) in its own n-well tied to its source: A1 A2 B1 B2 over A2 A1 B2 B1 |
| tails | the four tails as two-finger units A1 A2 B1 B2 B2 B1 A2 A1, a dummy at each end, on the vdd well |
| fold and diode | XMPW and XMPWM in one diffusion (W WM WM W W WM WM W), XMPD and XMPDC in another (D C C C C D, vrd at both ends), XMPZ |

The two 2 pF capacitors lie over the device bands. XCFA and XCFB sit side by side over the loads, with their bottom plates joined on Metal5 to the vcmfb trunk and their top plates on TopMetal1 to the outp and outn trunks. XRD (2 um by 65.5 um) runs along y in a column of its own on the right edge, with a Metal4 trunk for vrd over it and one for vdd beside it. The vrd trunk joins XRD's lower head and the vrd bus of the diode row. The vdd trunk joins the fold row's tap strip and XRD's upper head.

The n-taps of the two PMOS bands are joined by a Metal1 spine at x = 15 um, which carries the vdd label. Every NMOS row has its own p-tap strip 0.6 um below its diffusion, and the strips run into the left side of the ring and stop 1.8 um short of XRD.

XMNM has 45 unit fingers and XMNMY 21, so each has one finger that does not fill a two-finger unit. A single finger has its drain on one side, so it can only end a row. There is no dummy beyond these two fingers.

## Failures met

- Magic's rule check in `make layout` found a Metal3 area error (M3.d) at XRD's lower head, where the Metal2 to Metal4 via stack leaves only two crossed via pads on Metal3. A 0.4 um square of Metal3 was added there.
- `signoff extract signoff/giecol_cmfb.toml giecol_cmfb` then reported 9 NMOS in the layout against 7 in the schematic, with 2 NMOS gates and bodies too many on vss. The first layout put a dummy beyond each single finger with its drain on both sides and its gate on vss. The sign-off's LVS drops a dummy only when all its terminals are on one net, so these two were devices the schematic does not have. They were removed.

After these, `signoff run signoff/giecol_cmfb.toml --only drc,lvs` passed, and `python3 -m giecol.layout_rules build/layout/giecol_cmfb.gds` gives `lub_misses = 0` and `wide_metal_misses = 0`.

## Extraction against the schematic

Magic's extraction holds 172 devices. The own netlist holds 28, the schematic's 26 instances and two merged dummies, and 578 fF of wiring capacitance (the `pex` item of the run below). The sign-off's lvs reported "26 devices and 8 ports match" on it.

`signoff sim signoff/giecol_cmfb.toml cmfb_loop --schematic` at each corner against the whole run `signoff run signoff/giecol_cmfb.toml -j 2` on the own extraction:

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 57.3 deg | 56.0 deg |
| ss_cold | 59.4 deg | 58.2 deg |
| ff_hot | 54.6 deg | 53.0 deg |
| sf_hot | 60.6 deg | 59.3 deg |
| fs_cold | 58.0 deg | 56.7 deg |

The extraction costs 1.2 to 1.6 degrees of common-mode margin. The worst corner stays ff_hot, 8 degrees above the limit.

The whole run ended `SIGNOFF PASS giecol_cmfb` in 76 s. The worst margin is 53.0 deg at ff_hot (limit 45), and lvs caught the planted fault (`tests/faults/cmfb_vw_copy_gate.patch`, the XMNMY units' gates on vx).
