#!/usr/bin/env python3
"""LEF check: the abstract against the layout it was written from.

Usage: lef_check.py LEF GDS CELL [PIN ...]

Layers as the kit names them: the LEF layers and their GDS numbers from the
kit's LEF/GDS map (libs.tech/klayout/tech/sg13g2.map: Metal1..Metal5,
TopMetal1/2 and the via layers between them, pin labels on NAME X/PIN),
GatPoly and Cont from the kit's layer properties (sg13g2.lyp).

  - SIZE equals the GDS prBoundary;
  - every pin of the GDS (a label on a pin-text layer) and every PIN given
    has a PIN with shapes in the LEF; every LEF pin is labelled in the GDS;
  - every PIN PORT shape, on whatever layer it names, lies on that layer's
    shapes of the pin's own net (connected through the metal and via stack,
    and Cont to GatPoly, from the pin's labels);
  - every OBS shape lies on that layer's shapes in the GDS;
  - the cell's internal wiring (shapes on a LEF layer that are on no pin's
    net) is covered by OBS on its layer, so the router cannot short to it.
A layer the kit does not map, or a geometry other than RECT/POLYGON, is a
problem, never skipped.  Exits 1 with one line per problem, 0 when the LEF
matches the layout.
"""
import os
import re
import sys
import xml.etree.ElementTree as ET

import klayout.db as db


def kit_tech():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech")


def read_map(path):
    """LEF layer -> drawn GDS (layer, datatype); LEF layer -> pin-text layer."""
    drawn, text = {}, {}
    for line in open(path):
        f = line.split()
        if len(f) != 4 or f[0].startswith("#"):
            continue
        name, purposes, num, dt = f[0], f[1].split(","), int(f[2]), int(f[3])
        if name == "NAME" and purposes[0].endswith("/PIN"):
            text[purposes[0][:-4]] = (num, dt)
        elif "VIA" in purposes:                # the shape the router's vias and wires make
            drawn[name] = (num, dt)
    return drawn, text


def read_lyp(path, names):
    out = {}
    for p in ET.parse(path).getroot().iter("properties"):
        name, src = p.findtext("name"), p.findtext("source")
        if name in names and src:
            out[name] = tuple(int(v) for v in src.split("@")[0].split("/"))
    missing = set(names) - set(out)
    if missing:
        raise SystemExit("lef_check: %s has no %s" % (path, ", ".join(sorted(missing))))
    return out


def parse_lef(path, cell):
    text = open(path).read()
    m = re.search(r"MACRO\s+%s\b(.*?)END\s+%s\b" % (cell, cell), text, re.S)
    if not m:
        raise SystemExit("lef_check: no MACRO %s in %s" % (cell, path))
    body = m.group(1)
    size = tuple(float(v) for v in re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)", body).groups())
    pins = {}
    for pm in re.finditer(r"\bPIN\s+(\S+)(.*?)\bEND\s+\1\b", body, re.S):
        pins[pm.group(1)] = shapes(pm.group(2))
    obs = []
    for om in re.finditer(r"\bOBS\b(.*?)\n\s*END\b", body, re.S):
        obs += shapes(om.group(1))
    return size, pins, obs


def shapes(block):
    """[(layer, kind, coords)] of the RECT and POLYGON statements; anything else
    that draws geometry (PATH, VIA, MASK ...) comes back as kind 'unhandled'."""
    out, layer = [], None
    toks = block.replace(";", " ; ").split()
    i = 0
    while i < len(toks):
        w = toks[i]
        if w == "LAYER":
            layer = toks[i + 1]
        elif w in ("RECT", "POLYGON", "PATH", "VIA"):
            j = toks.index(";", i)
            args = toks[i + 1:j]
            nums = [float(v) for v in args if re.match(r"^-?[0-9.]+$", v)]
            if w == "PATH" or w == "VIA" or len(nums) != len(args) \
                    or (w == "RECT" and len(nums) != 4) or (w == "POLYGON" and len(nums) % 2):
                out.append((layer, "unhandled", " ".join(toks[i:j])))
            else:
                out.append((layer, w, tuple(nums)))
            i = j
        i += 1
    return out


def main(argv):
    if len(argv) < 4:
        raise SystemExit(__doc__)
    lef, gds, cell = argv[1:4]
    want_pins = argv[4:]
    tech = kit_tech()
    drawn, text = read_map(os.path.join(tech, "sg13g2.map"))
    extra = read_lyp(os.path.join(tech, "sg13g2.lyp"),
                     ["GatPoly.drawing", "Cont.drawing", "prBoundary.boundary"])
    # the conducting stack, bottom up: each layer touches the next
    stack = ["GatPoly", "Cont"] + [n for n in
             ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
              "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"] if n in drawn]
    gdsnum = dict(drawn, GatPoly=extra["GatPoly.drawing"], Cont=extra["Cont.drawing"])
    lef_layers = [n for n in stack if n in drawn]

    size, pins, obs = parse_lef(lef, cell)
    ly = db.Layout()
    ly.read(gds)
    top = ly.cell(cell)
    if top is None:
        raise SystemExit("lef_check: no cell %s in %s" % (cell, gds))
    dbu = ly.dbu
    reg = {n: db.Region(top.begin_shapes_rec(ly.layer(*gdsnum[n]))).merged() for n in stack}

    labels = {}                                 # pin -> [(layer, point)]
    for n, ln in text.items():
        if n not in reg:
            continue
        it = top.begin_shapes_rec(ly.layer(*ln))
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                labels.setdefault(t.string, []).append((n, t.trans.disp))
            it.next()

    def region(kind, coords):
        pts = [int(round(v / dbu)) for v in coords]
        if kind == "RECT":
            return db.Region(db.Box(*pts))
        return db.Region(db.Polygon([db.Point(pts[i], pts[i + 1]) for i in range(0, len(pts) - 1, 2)]))

    def um2(r):
        return r.area() * dbu * dbu

    # a pin's net: the shapes under its labels, grown through the stack
    def net_of(pin):
        net = {n: db.Region() for n in stack}
        for n, p in labels.get(pin, []):
            net[n] += reg[n].interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
        while True:
            grown = False
            for i, n in enumerate(stack):
                near = db.Region()
                for j in (i - 1, i + 1):
                    if 0 <= j < len(stack):
                        near += net[stack[j]]
                new = (net[n] + reg[n].interacting(near)).merged()
                if new.count() != net[n].count() or um2(new) != um2(net[n]):
                    net[n], grown = new, True
            if not grown:
                return net

    # what the check cannot hold against the GDS is a problem, never skipped
    def unchecked(layer, kind, coords):
        if layer not in lef_layers:
            return "%s on layer %s, which is no routing or via layer of the kit's map (%s)" % (
                kind if kind != "unhandled" else coords.split()[0], layer, " ".join(lef_layers))
        if kind == "unhandled":
            return "'%s' on %s: only RECT and POLYGON are understood" % (coords, layer)
        return None

    problems = []
    bnd = db.Region(top.begin_shapes_rec(ly.layer(*extra["prBoundary.boundary"]))).bbox()
    gsize = (round(bnd.width() * dbu, 3), round(bnd.height() * dbu, 3))
    if gsize != tuple(round(v, 3) for v in size):
        problems.append("SIZE %s BY %s but the GDS boundary is %s BY %s" % (size + gsize))

    for pin in sorted(set(labels) | set(want_pins)):
        if pin not in pins:
            problems.append("pin %s %s is missing from the LEF"
                            % (pin, "of the GDS" if pin in labels else "(given)"))
        elif not pins[pin]:
            problems.append("pin %s has no shape in the LEF" % pin)

    covered = {n: db.Region() for n in lef_layers}
    pin_nets = {n: db.Region() for n in lef_layers}
    for pin, geo in sorted(pins.items()):
        if pin not in labels:
            problems.append("pin %s has no label in the GDS" % pin)
            continue
        net = net_of(pin)
        for n in lef_layers:
            pin_nets[n] += net[n]
        for layer, kind, coords in geo:
            bad = unchecked(layer, kind, coords)
            if bad:
                problems.append("pin %s: %s" % (pin, bad))
                continue
            r = region(kind, coords)
            covered[layer] += r
            off = r - net[layer]
            if not off.is_empty():
                problems.append("pin %s rect %s is off its %s (%.4f um2 outside%s)"
                                % (pin, coords, layer, um2(off),
                                   "; the GDS has no %s there" % layer if (r & reg[layer]).is_empty() else ""))
    for layer, kind, coords in obs:
        bad = unchecked(layer, kind, coords)
        if bad:
            problems.append("OBS: %s" % bad)
            continue
        r = region(kind, coords)
        covered[layer] += r
        off = r - reg[layer]
        if not off.is_empty():
            problems.append("OBS rect %s is not on %s (%.4f um2 outside)" % (coords, layer, um2(off)))
    # internal wiring: on a LEF layer, on no pin's net, must be obstructed
    for n in lef_layers:
        bare = (reg[n] - pin_nets[n]) - covered[n]
        if not bare.is_empty():
            b = bare.bbox()
            problems.append("%s: %.4f um2 of internal wiring (on no pin's net) not covered by OBS, "
                            "within (%.3f %.3f %.3f %.3f)" % (n, um2(bare), b.left * dbu, b.bottom * dbu,
                                                             b.right * dbu, b.top * dbu))
    for p in problems:
        print("lef_check: " + p)
    nobs = len(obs)
    print("lef_check: %s: %d pins, %d obs shapes, layers %s, %s" %
          (cell, len(pins), nobs,
           ",".join(sorted({l for g in list(pins.values()) + [obs] for l, _, _ in g})) or "-",
           "FAIL" if problems else "ok"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
