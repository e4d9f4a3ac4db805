"""cuts.py -- the via cuts of each cell, for the OBS of the library LEF (KLayout).

Usage: python cuts.py CELL.gds...

Magic's `lef write` leaves the cut layers out, so a router that sees only the
LEF drops its own Via1 onto a pin next to (or over) the cell's Via1: V1.a
and M2.c1 in the merged block.  Every Via1..Via4 cut of the cell's GDS (the
GDS written from the same .mag) is printed as one line
"<cell> <LEF layer> x1 y1 x2 y2" (um, 3 decimals), sorted, for
scripts/lef/merge.tcl.  Exit 2 on an unreadable GDS.
"""
import sys
import klayout.db as db

CUTS = [("Via1", 19, 0), ("Via2", 29, 0), ("Via3", 49, 0), ("Via4", 66, 0)]


def main():
    if len(sys.argv) < 2:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    out = []
    for g in sys.argv[1:]:
        ly = db.Layout()
        try:
            ly.read(g)
        except RuntimeError as e:
            print(f"error: {g}: {e}", file=sys.stderr)
            sys.exit(2)
        top = ly.top_cell()
        for name, l, d in CUTS:
            li = ly.find_layer(l, d)
            if li is None:
                continue
            # cuts are squares; merging would join an array into one box
            for sh in top.begin_shapes_rec(li).each():
                b = sh.shape().bbox().transformed(sh.trans())
                out.append((top.name, name, b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu))
    for c, n, x1, y1, x2, y2 in sorted(set(out)):
        print(f"{c} {n} {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")


main()
