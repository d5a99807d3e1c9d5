"""Damage a copy of a GDS for the mutation tests (runs under the kit's Python, with klayout.db).

    gds_edit.py IN OUT TOP add LAYER DATATYPE X1 Y1 X2 Y2
    gds_edit.py IN OUT TOP remove LAYER DATATYPE X1 Y1 X2 Y2   (shapes inside the box, flat)
    gds_edit.py IN OUT TOP free LAYER DATATYPE W H Y SPACE FLOOR
        (print x of a spot at y with nothing above FLOOR within SPACE: the rail below is kept)
"""
import sys

import klayout.db as db


def main(a):
    src, out, top, op, layer, dt = a[:6]
    nums = [float(v) for v in a[6:]]
    ly = db.Layout()
    ly.read(src)
    cell = ly.cell(top)
    li = ly.layer(int(layer), int(dt))
    if op == "add":
        cell.shapes(li).insert(db.DBox(*nums))
    elif op == "remove":
        cell.flatten(-1, True)
        box = db.DBox(*nums).to_itype(ly.dbu)
        doomed = [s for s in cell.shapes(li).each() if box.contains(s.bbox().center())]
        for s in doomed:
            cell.shapes(li).erase(s)
        print(len(doomed))
    elif op == "free":
        w, h, y, space, floor = nums
        metal = db.Region(cell.begin_shapes_rec(li)) & db.Region(
            db.DBox(cell.dbbox().left, floor, cell.dbbox().right, cell.dbbox().top).to_itype(ly.dbu))
        x = 0.5
        while x < cell.dbbox().right:
            probe = db.Region(db.DBox(x - space, y - space, x + w + space, y + h + space).to_itype(ly.dbu))
            if (probe & metal).is_empty():
                print(round(x, 3))
                return
            x += 0.1
        sys.exit("no free spot")
    ly.write(out)


if __name__ == "__main__":
    main(sys.argv[1:])
