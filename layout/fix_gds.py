"""EXTBlock over the poly resistors of a GDS written by Magic"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def add_extblock(source, target, prefix="rppd"):
    """Cover each resistor body with EXTBlock inside the resistor's own cell.

    Returns the number of resistor cells that were given a block.
    """
    layout = db.Layout()
    layout.read(source)
    gatpoly = layout.layer(*GATPOLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = round(GROW_UM / layout.dbu)

    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith(prefix):
            continue
        body = db.Region(cell.shapes(gatpoly)) + db.Region(cell.shapes(polyres))
        if db.Region(cell.shapes(polyres)).is_empty():
            raise ValueError(f"resistor cell {cell.name} has no PolyRes body")
        cell.shapes(extblock).insert(body.merged().sized(grow))
        count += 1
    if count == 0:
        raise ValueError(f"no {prefix} cell in {source}")
    layout.write(target)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: fix_gds.py IN.gds OUT.gds")
    try:
        cells = add_extblock(sys.argv[1], sys.argv[2])
    except (RuntimeError, ValueError) as error:
        sys.exit(f"fix_gds: {error}")
    print(f"fix_gds: EXTBlock added to {cells} resistor cells in {sys.argv[2]}")
