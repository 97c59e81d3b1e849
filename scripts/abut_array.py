#!/usr/bin/env python3
"""Build one abutment test layout holding every given cell, for DRC.

usage: abut_array.py --out OUT_GDS GDS [GDS ...] [--top abut] [--kit-cells a,b,...]
       abut_array.py GDS [TOPCELL] OUT_GDS            (one cell, the older form)

Each GDS holds one hap cell (its only top cell; TOPCELL names it in the older
form).  The kit GDS is read as the base layout and its cells are placed by
instance (nothing of the kit is copied anywhere but into OUT_GDS under build/).
Top cell `abut` (--top) holds three rows of width-abutted cells:
  row 0      (R0)  at y=0, the sequence S below
  row above  (MX)  sharing row 0's VDD rail: S mirrored about y (reversed,
                   every cell flipped), so every cell appears in both
                   orientations with the same neighbours
  row below  (MX)  sharing row 0's VSS rail: the same mirrored sequence
                   rotated by half, so cells above and below differ
S is made of blocks, in the order the cells are given (deterministic):
  every pair of hap cells h, g (h == g too):  g h g' h g
  every kit cell k, twice over all hap cells: k h1 k' h2 k h3 ...  and the
                                              same starting with k'
(x' is x mirrored about y.)  So every hap cell has every hap cell and every
kit cell as left and as right neighbour, in each orientation, and each of its
two edges meets each of the neighbour's two edges.  The coverage is checked
before the file is written; the placement is written beside OUT_GDS (.txt).
The abutment box is the cell's prBoundary (189/4); failing that, the LEF SIZE
of a TOPCELL.lef beside the GDS.
"""
import argparse
import os
import re

import klayout.db as pya

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                       "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
KIT_CELLS = "sg13g2_inv_1,sg13g2_xor2_1,sg13g2_mux2_1,sg13g2_dfrbp_1,sg13g2_dlygate4sd3_1"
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


def only_top(gds):
    probe = pya.Layout()
    probe.read(gds)
    names = [c.name for c in probe.top_cells()]
    if len(names) != 1:
        raise SystemExit(f"abut_array: {gds} has top cells {names}: give one cell a GDS")
    return names[0]


def sequence(haps, kits):
    """S: [(cell, mirrored about y)], the blocks described above."""
    s = []
    for i, h in enumerate(haps):
        for g in haps[i:]:
            s += [(g, False), (h, False), (g, True), (h, False), (g, False)]
    for k in kits:
        for first in (False, True):
            my = first
            s.append((k, my))
            for h in haps:
                my = not my
                s += [(h, False), (k, my)]
    return s


def mirrored(seq):
    return [(c, not my) for c, my in reversed(seq)]


def coverage(rows, haps, kits):
    """What is missing: each hap cell, in each orientation, must have each hap
    and kit cell as left and as right neighbour, and each (own edge, other's
    edge) pair must meet somewhere."""
    seen_side, seen_edge = set(), set()
    for seq in rows:
        for (a, ma), (b, mb) in zip(seq, seq[1:]):
            # a's right-facing edge is its own right edge unless mirrored
            ea, eb = ("l" if ma else "r"), ("r" if mb else "l")
            seen_side.add((b.name, mb, "left", a.name))
            seen_side.add((a.name, ma, "right", b.name))
            seen_edge.add((a.name, ea, b.name, eb))
            seen_edge.add((b.name, eb, a.name, ea))
    missing = []
    for h in haps:
        for n in haps + kits:
            for my in (False, True):
                for side in ("left", "right"):
                    if (h.name, my, side, n.name) not in seen_side:
                        missing.append(f"{h.name}{' MY' if my else ''} has no {n.name} on its {side}")
            for eh in "lr":
                for en in "lr":
                    if (h.name, eh, n.name, en) not in seen_edge:
                        missing.append(f"{h.name} {eh} edge never meets {n.name} {en} edge")
    return missing


def main():
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("args", nargs="+", metavar="GDS")
    ap.add_argument("--out", help="the array's GDS")
    ap.add_argument("--top", dest="array_top", default="abut", help="name of the array's top cell")
    ap.add_argument("--kit-cells", default=KIT_CELLS)
    a = ap.parse_args()
    if a.out:
        cells = [(g, only_top(g)) for g in a.args]
    elif len(a.args) == 3:
        cells = [(a.args[0], a.args[1])]
        a.out = a.args[2]
    elif len(a.args) == 2:
        cells = [(a.args[0], only_top(a.args[0]))]
        a.out = a.args[1]
    else:
        ap.error("need --out OUT_GDS GDS [GDS ...], or GDS [TOPCELL] OUT_GDS")

    ly = pya.Layout()
    ly.read(KIT_GDS)
    src = {}                               # cell name -> GDS it came from
    haps = []
    for gds, name in cells:
        if name in src:
            raise SystemExit(f"abut_array: {name} given twice ({src[name]}, {gds})")
        if ly.cell(name) is not None:
            raise SystemExit(f"abut_array: {name} is already a kit cell name")
        one = pya.Layout()
        one.read(gds)
        if abs(one.dbu - ly.dbu) > 1e-12:
            raise SystemExit(f"abut_array: {gds} dbu {one.dbu} != kit dbu {ly.dbu}")
        c = one.cell(name)
        if c is None:
            raise SystemExit(f"abut_array: no cell {name} in {gds}")
        # each cell's own hierarchy, so equal subcell names of two GDS never merge
        new = ly.create_cell(name)
        new.copy_tree(c)
        src[name] = gds
        haps.append(new)
    kits = []
    for n in a.kit_cells.split(","):
        k = ly.cell(n)
        if k is None:
            raise SystemExit(f"abut_array: no kit cell {n} in {KIT_GDS}")
        src[n] = KIT_GDS
        kits.append(k)

    boxes = {c.name: abutment_box(ly, c, src[c.name]) for c in haps + kits}
    h = boxes[haps[0].name].height()
    for c in haps + kits:
        if boxes[c.name].height() != h:
            raise SystemExit(f"abut_array: {c.name} height {boxes[c.name].height()} != "
                             f"{haps[0].name} {h}")

    if ly.cell(a.array_top) is not None:
        raise SystemExit(f"abut_array: top name {a.array_top} is taken")
    top = ly.create_cell(a.array_top)
    s = sequence(haps, kits)
    m = mirrored(s)
    # below: rotated by half, so a cell's neighbours above and below differ
    half = len(m) // 2
    rows = {"row0": s, "above": m, "below": m[half:] + m[:half]}
    missing = coverage(list(rows.values()), haps, kits)
    if missing:
        raise SystemExit("abut_array: incomplete coverage:\n  " + "\n  ".join(missing))

    placed = []
    for name, seq in rows.items():
        x = 0
        for c, my in seq:
            b = boxes[c.name]
            w = b.width()
            if name == "row0":
                mx, y = False, 0
            elif name == "above":              # MX about y=h+h: shares the VDD rail at y=h
                mx, y = True, 2 * h
            else:                              # MX about y=0: shares the VSS rail
                mx, y = True, 0
            # put the abutment box's lower-left (or mirrored corner) at (x, row)
            if my and mx:
                t = pya.Trans(pya.Trans.R180, pya.Vector(x + w + b.left, y + b.bottom))
            elif my:
                t = pya.Trans(pya.Trans.M90, pya.Vector(x + w + b.left, y - b.bottom))
            elif mx:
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
    with open(os.path.splitext(a.out)[0] + ".txt", "w") as f:
        for p in placed:
            f.write("%-6s %-22s %-2s x=%s\n" % p)
    width = round(x * ly.dbu, 3)
    print(f"abut_array: hap cells {' '.join(c.name for c in haps)}")
    print(f"abut_array: kit cells {' '.join(c.name for c in kits)}")
    print(f"abut_array: wrote {a.out} top {top.name}: 3 rows of {len(s)} cells, "
          f"{width} um wide, {len(placed)} instances; coverage complete")


if __name__ == "__main__":
    main()
