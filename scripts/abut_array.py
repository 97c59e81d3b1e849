#!/usr/bin/env python3
"""Build an abutment test layout around one cell, for DRC.

usage: abut_array.py GDS [TOPCELL] OUT_GDS [--top abut] [--kit-cells sg13g2_inv_1,sg13g2_xor2_1]

The kit GDS is read into the same layout and its cells are placed by
instance (nothing of the kit is copied anywhere but into OUT_GDS under
build/).  TOPCELL defaults to the GDS's only top cell.  Top cell `abut`
(--top) holds three rows of width-abutted cells:
  row 0      (R0)  at y=0
  row above  (MX)  sharing row 0's VDD rail
  row below  (MX)  sharing row 0's VSS rail
each a sequence of TOPCELL copies side by side, copies mirrored about y, and
kit cells as left/right neighbours; the mirrored rows use other orders so
every copy also has kit cells and copies above and below it.  The
abutment box is the cell's prBoundary (189/4); failing that, the LEF SIZE
of a TOPCELL.lef beside the GDS.
"""
import argparse
import os
import re
import sys

import klayout.db as pya

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                       "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
PRBOUNDARY = (189, 4)


def abutment_box(ly, cell, gds):
    li = ly.find_layer(*PRBOUNDARY)
    if li is not None:
        b = pya.Region(cell.begin_shapes_rec(li)).bbox()
        if not b.empty():
            return b
    lef = os.path.splitext(gds)[0] + ".lef"
    if os.path.isfile(lef):
        m = re.search(r"MACRO\s+%s\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)" % re.escape(cell.name),
                      open(lef).read(), re.S)
        if m:
            return pya.Box(0, 0, round(float(m.group(1)) / ly.dbu), round(float(m.group(2)) / ly.dbu))
    raise SystemExit(f"abut_array: {cell.name} has no prBoundary {PRBOUNDARY} and no LEF SIZE")


def main():
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("args", nargs="+", metavar="GDS [TOPCELL] OUT_GDS")
    ap.add_argument("--top", dest="array_top", default="abut", help="name of the array's top cell")
    ap.add_argument("--kit-cells", default="sg13g2_inv_1,sg13g2_xor2_1")
    a = ap.parse_args()
    if len(a.args) == 3:
        a.gds, a.top, a.out = a.args
    elif len(a.args) == 2:
        a.gds, a.out = a.args
        tops = pya.Layout()
        tops.read(a.gds)
        names = [c.name for c in tops.top_cells()]
        if len(names) != 1:
            ap.error(f"{a.gds} has top cells {names}: name TOPCELL")
        a.top = names[0]
    else:
        ap.error("need GDS [TOPCELL] OUT_GDS")

    ly = pya.Layout()
    ly.read(KIT_GDS)
    kit_dbu = ly.dbu
    probe = pya.Layout()
    probe.read(a.gds)
    if abs(probe.dbu - kit_dbu) > 1e-12:
        raise SystemExit(f"abut_array: {a.gds} dbu {probe.dbu} != kit dbu {kit_dbu}")
    if ly.cell(a.top) is not None:
        raise SystemExit(f"abut_array: {a.top} is already a kit cell name")
    ly.read(a.gds)                         # same dbu: cells land in the same layout
    cell = ly.cell(a.top)
    if cell is None:
        raise SystemExit(f"abut_array: no cell {a.top} in {a.gds}")
    kits = [ly.cell(n) for n in a.kit_cells.split(",")]
    if None in kits:
        raise SystemExit(f"abut_array: kit cell missing among {a.kit_cells}")

    def box(c):
        return abutment_box(ly, c, a.gds if c is cell else KIT_GDS)
    h = box(cell).height()
    for k in kits:
        if box(k).height() != h:
            raise SystemExit(f"abut_array: {k.name} height {box(k).height()} != {a.top} {h}")

    if ly.cell(a.array_top) is not None:
        raise SystemExit(f"abut_array: top name {a.array_top} is taken")
    top = ly.create_cell(a.array_top)
    k0, k1 = kits[0], kits[-1]
    # (cell, mirrored about y) in x order
    rows = {
        "row0": [(k0, False), (cell, False), (cell, False), (cell, True), (k1, False),
                 (cell, False), (k1, True), (cell, True), (k0, True)],
        "above": [(cell, False), (k1, False), (cell, True), (cell, False), (k0, False),
                  (cell, True), (cell, True), (k1, True), (cell, False)],
        "below": [(cell, True), (cell, False), (k0, False), (cell, False), (cell, True),
                  (k1, False), (cell, False), (cell, False), (k1, True)],
    }
    placed = []
    for name, seq in rows.items():
        x = 0
        for c, my in seq:
            b = box(c)
            w = b.width()
            if name == "row0":
                rot_mx, y = False, 0
            elif name == "above":              # MX about y=h+h: shares the VDD rail at y=h
                rot_mx, y = True, 2 * h
            else:                              # MX about y=0: shares the VSS rail
                rot_mx, y = True, 0
            # put the abutment box's lower-left (or mirrored corner) at (x, row)
            if my and rot_mx:
                t = pya.Trans(pya.Trans.R180, pya.Vector(x + w + b.left, y + b.bottom))
            elif my:
                t = pya.Trans(pya.Trans.M90, pya.Vector(x + w + b.left, y - b.bottom))
            elif rot_mx:
                t = pya.Trans(pya.Trans.M0, pya.Vector(x - b.left, y + b.bottom))
            else:
                t = pya.Trans(pya.Trans.R0, pya.Vector(x - b.left, y - b.bottom))
            top.insert(pya.CellInstArray(c.cell_index(), t))
            placed.append((name, c.name, "MY" if my else "", round(x * ly.dbu, 3)))
            x += w
    # keep only what the array uses
    for ci in [c.cell_index() for c in ly.top_cells() if c.cell_index() != top.cell_index()]:
        ly.prune_cell(ci, -1)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    ly.write(a.out)
    for p in placed:
        print("%-6s %-16s %-2s x=%s" % p)
    print(f"abut_array: wrote {a.out} top {top.name}: {len(placed)} instances")


if __name__ == "__main__":
    main()
