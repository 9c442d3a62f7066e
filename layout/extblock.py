"""Add EXTBlock (111/0) over every rppd body (PolyRes, 128/0), which Magic leaves out of its GDS."""

import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        raise SystemExit(f"{source}: no PolyRes shapes, so no rppd to mark")
    extblock = layout.layer(*EXTBLOCK)
    marked = 0
    for cell in layout.each_cell():
        for shape in cell.shapes(polyres).each():
            cell.shapes(extblock).insert(shape.polygon)
            marked += 1
    layout.write(target)
    print(f"EXTBlock over {marked} rppd bodies")


if __name__ == "__main__":
    main(*sys.argv[1:])
