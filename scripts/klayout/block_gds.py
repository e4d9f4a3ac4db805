"""block_gds.py -- merge a routed DEF with our cell GDS into one GDS (KLayout).

Usage: python block_gds.py OUT.gds TOP DEF MAPFILE TECHLEF LIBLEF CELLGDS...

Also writes OUT_flat.gds for LVS: every cell flattened into the top, the
cells' own pin texts dropped (only the block's pins keep their labels).  Our
cells are tapless: their wells and substrate reach VDD/VSS only through the
shd_tap cells beside them, so a cell alone does not extract to its schematic
(bulk terminals float) and LVS must compare the flat transistor netlist; the
schematic's hierarchy is flattened by the deck's alignment step.

The DEF is read with the kit's tech LEF and our library LEF (layer map: the
OpenROAD platform's sg13g2.map, pins and their labels on the kit's pin/text
layers); every cell the DEF instantiates is then replaced by the cell of the
same name from our GDS files.  A cell of the DEF without a GDS is an error
(the merged layout would silently lack it).
"""
import sys
import klayout.db as db


def main():
    out, top, deffile, mapfile, techlef, liblef = sys.argv[1:7]
    gds = sys.argv[7:]
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = mapfile
    cfg.lef_files = [techlef, liblef]
    cfg.read_lef_with_def = False
    cfg.produce_cell_outlines = False
    cfg.macro_resolution_mode = 1   # LEF macros as empty cells, filled from GDS below
    ly = db.Layout()
    ly.read(deffile, opt)
    tc = ly.cell(top)
    if tc is None:
        sys.exit(f"block_gds.py: {deffile}: no top cell {top}")
    used = set()
    for ci in tc.called_cells():
        c = ly.cell(ci)
        if not c.name.startswith("VIA"):
            used.add(c.name)
    # clear the placeholders, then read the real cells into the same layout
    for name in used:
        ly.cell(name).clear()
    for g in gds:
        ly.read(g)
    missing = []
    for name in sorted(used):
        c = ly.cell(name)
        if c.is_empty() and c.bbox().empty():
            missing.append(name)
    if missing:
        sys.exit("block_gds.py: no GDS for " + ", ".join(missing))
    out_ly = db.Layout()
    out_ly.dbu = ly.dbu
    t = out_ly.create_cell(top)
    t.copy_tree(tc)
    out_ly.write(out)
    # flat copy for LVS
    for li in out_ly.layer_indexes():
        for ci in t.called_cells():
            sh = out_ly.cell(ci).shapes(li)
            texts = [x for x in sh.each() if x.is_text()]
            for x in texts:
                sh.erase(x)
    t.flatten(-1, True)
    out_ly.write(out[:-4] + "_flat.gds")
    print(f"block_gds.py: {out}: {len(used)} cell masters merged")


main()
