#!/usr/bin/env python3
"""LEF check: every LEF pin shape lies on the GDS Metal1 of that pin's net.

Usage: lef_check.py LEF GDS CELL

A pin's net in the GDS is the merged Metal1 polygon(s) under its label (Metal1
text, 8/25).  Each Metal1 RECT of the LEF pin must be covered by them, each OBS
rect by some Metal1, and the LEF SIZE must equal the GDS prBoundary (189/4).
Exits 1 with one line per problem, 0 when the LEF matches the layout.
"""
import re
import sys

import klayout.db as db

METAL1, METAL1_TEXT, PR_BOUNDARY = (8, 0), (8, 25), (189, 4)


def parse_lef(path, cell):
    text = open(path).read()
    m = re.search(r"MACRO\s+%s\b(.*?)END\s+%s\b" % (cell, cell), text, re.S)
    if not m:
        raise SystemExit("lef_check: no MACRO %s in %s" % (cell, path))
    body = m.group(1)
    size = tuple(float(v) for v in re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)", body).groups())
    pins = {}
    for pm in re.finditer(r"PIN\s+(\S+)(.*?)END\s+\1\b", body, re.S):
        pins[pm.group(1)] = metal1_rects(pm.group(2))
    om = re.search(r"OBS(.*?)\n\s*END\b", body, re.S)
    obs = metal1_rects(om.group(1)) if om else []
    return size, pins, obs


def metal1_rects(block):
    rects, layer = [], None
    for line in block.splitlines():
        lm = re.match(r"\s*LAYER\s+(\S+)", line)
        if lm:
            layer = lm.group(1)
            continue
        rm = re.match(r"\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", line)
        if rm and layer == "Metal1":
            rects.append(tuple(float(v) for v in rm.groups()))
    return rects


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    lef, gds, cell = argv[1:]
    size, pins, obs = parse_lef(lef, cell)
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise SystemExit("lef_check: no cell %s in %s" % (cell, gds))
    dbu = ly.dbu
    m1 = db.Region(top.begin_shapes_rec(ly.layer(*METAL1))).merged()
    labels = {}
    for s in top.shapes(ly.layer(*METAL1_TEXT)).each():
        if s.is_text():
            labels.setdefault(s.text.string, []).append(s.text.trans.disp)
    problems = []

    def box(r):
        return db.Region(db.Box(*[int(round(v / dbu)) for v in r]))

    bnd = db.Region(top.begin_shapes_rec(ly.layer(*PR_BOUNDARY))).bbox()
    gsize = (round(bnd.width() * dbu, 3), round(bnd.height() * dbu, 3))
    if gsize != tuple(round(v, 3) for v in size):
        problems.append("SIZE %s BY %s but the GDS boundary is %s BY %s" % (size + gsize))
    for pin, rects in sorted(pins.items()):
        if pin not in labels:
            problems.append("pin %s has no label in the GDS" % pin)
            continue
        net = db.Region()
        for p in labels[pin]:
            net += m1.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
        if not rects:
            problems.append("pin %s has no Metal1 shape in the LEF" % pin)
        for r in rects:
            off = box(r) - net
            if not off.is_empty():
                problems.append("pin %s rect %s is off its Metal1 (%.4f um2 outside)"
                                % (pin, r, off.area() * dbu * dbu))
    for r in obs:
        off = box(r) - m1
        if not off.is_empty():
            problems.append("OBS rect %s is not on Metal1" % (r,))
    for p in problems:
        print("lef_check: " + p)
    print("lef_check: %s: %d pins, %d obs rects, %s" %
          (cell, len(pins), len(obs), "FAIL" if problems else "ok"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
