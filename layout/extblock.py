import sys

import klayout.db as db


# one EXTBlock (111/0) rectangle per rppd: the PolyRes body (128/0) and the
# GatPoly heads (5/0) touching it, grown by 0.18 um for Rppd.d
def add_extblock(path_in, path_out):
    layout = db.Layout()
    layout.read(path_in)
    polyres = layout.find_layer(128, 0)
    gatpoly = layout.find_layer(5, 0)
    if polyres is None:
        layout.write(path_out)
        return 0
    extblock = layout.layer(111, 0)
    grow = int(round(0.18 / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(gatpoly)) if gatpoly is not None else db.Region()
        for body in bodies.each_merged():
            resistor = db.Region(body) + heads.interacting(db.Region(body))
            cell.shapes(extblock).insert(resistor.bbox().enlarged(grow, grow))
            count += 1
    layout.write(path_out)
    return count


if __name__ == "__main__":
    source = sys.argv[1]
    target = sys.argv[2] if len(sys.argv) > 2 else source
    print(f"EXTBlock added to {add_extblock(source, target)} resistor(s)")
