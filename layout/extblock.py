import sys

import klayout.db as db

PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


# Magic writes rppd without EXTBlock, and the kit's LVS then sees no resistor. The
# layer is added over the resistor's pSD and SalBlock, as the kit's PCell draws it.
def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    extblock = layout.layer(*EXTBLOCK)
    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    for cell in resistors:
        cover = db.Region(cell.shapes(layout.layer(*PSD))) + db.Region(cell.shapes(layout.layer(*SALBLOCK)))
        if cover.is_empty():
            raise SystemExit(f"extblock.py: {cell.name} in {path} has no pSD or SalBlock")
        cell.shapes(extblock).insert(cover.merged())
    layout.write(path)
    return len(resistors)


if __name__ == "__main__":
    for path in sys.argv[1:]:
        print(f"{path}: EXTBlock added to {add_extblock(path)} rppd cells")
