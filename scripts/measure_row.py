#!/usr/bin/env python3
"""Measure the sg13g2_stdcell row template from the kit's own GDS and LEF.

usage: measure_row.py [--gds GDS] [--lef LEF] [--out REPORT]

Every value is measured over the kit's CLASS CORE cells (LEF), with the cell
box taken from prBoundary (189/4) and checked against the LEF SIZE.  A value
that is not the same in every measured cell is reported with its spread and
its most common value, so a template can never silently pick an outlier.

The report is `key value` lines (Tcl-dict readable once `#` lines are
dropped); tests/10_row.test.tcl compares tcl/hap/row.tcl against it.
"""
import argparse
import collections
import math
import os
import re
import sys

import klayout.db as pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                   "libs.ref", "sg13g2_stdcell")
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "NWell": (31, 0), "prBoundary": (189, 4)}


def lef_macros(lef):
    """{name: (class, w, h)} for every MACRO in the LEF."""
    out, name, cls, size = {}, None, "", None
    for line in open(lef):
        t = line.split()
        if not t:
            continue
        if t[0] == "MACRO":
            name, cls, size = t[1], "", None
        elif name and t[0] == "CLASS":
            cls = " ".join(x for x in t[1:] if x != ";")
        elif name and t[0] == "SIZE":
            size = (float(t[1]), float(t[3]))
        elif name and t[0] == "END" and len(t) > 1 and t[1] == name:
            out[name] = (cls, size[0], size[1])
            name = None
    return out


def lef_site(lef):
    """CoreSite size from the LEF, else from the kit LEF (a cell LEF names the site only)."""
    for path in (lef, os.path.join(KIT, "lef", "sg13g2_stdcell.lef")):
        m = re.search(r"^SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)",
                      open(path).read(), re.S | re.M)
        if m:
            return float(m.group(1)), float(m.group(2))
    raise SystemExit("measure_row: no SITE CoreSite")


def region(ly, cell, name):
    li = ly.find_layer(*LAYERS[name])
    if li is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(li)).merged()


def rails(m1, w):
    """Metal1 bands that run across the whole cell width, as [(ybot, ytop)].

    Shrinking by just under half the width in x leaves only full-width runs
    (rail stubs and pins vanish); their y extent is the rail's."""
    dx = w // 2 - 1
    full = m1.sized(-dx, 0, 2)  # (dx, dy, mode): two ints alone mean (d, mode)
    return sorted((b.bbox().bottom, b.bbox().top) for b in full.each())


def measure(gds, lef):
    macros = lef_macros(lef)
    site_w, site_h = lef_site(lef)
    ly = pya.Layout()
    ly.read(gds)
    dbu = ly.dbu
    um = lambda v: round(v * dbu, 4)
    core = sorted(n for n, (c, _, _) in macros.items() if c == "CORE")
    vals = collections.defaultdict(dict)   # key -> {cell: value}
    notes = []
    for name in core:
        cell = ly.cell(name)
        if cell is None:
            notes.append(f"{name}: in LEF, not in GDS")
            continue
        bnd = region(ly, cell, "prBoundary").bbox()
        if bnd.empty():
            notes.append(f"{name}: no prBoundary")
            continue
        if bnd.left != 0 or bnd.bottom != 0:
            notes.append(f"{name}: prBoundary not at origin {bnd}")
        w, h = bnd.width(), bnd.height()
        _, lw, lh = macros[name]
        if abs(lw - um(w)) > dbu / 2 or abs(lh - um(h)) > dbu / 2:
            notes.append(f"{name}: LEF SIZE {lw}x{lh} != prBoundary {um(w)}x{um(h)}")
        v = vals
        v["height"][name] = um(h)
        v["width_in_sites"][name] = round(um(w) / site_w, 6)
        v["width"][name] = um(w)

        m1 = region(ly, cell, "Metal1")
        rl = rails(m1, w)
        bot = [r for r in rl if r[0] < 0 < r[1]]
        top = [r for r in rl if r[0] < h < r[1]]
        if len(bot) == 1 and len(top) == 1:
            v["rail_width"][name] = um(bot[0][1] - bot[0][0])
            v["rail_width_top"][name] = um(top[0][1] - top[0][0])
            v["rail_vss_center"][name] = um((bot[0][0] + bot[0][1]) / 2)
            v["rail_vdd_center"][name] = um((top[0][0] + top[0][1]) / 2 - h)
            for yc in (0, h):
                rb = m1.interacting(pya.Region(pya.Box(0, yc - 1, w, yc + 1))).bbox()
                v["rail_xext"][name] = max(v["rail_xext"].get(name, 0.0), um(max(-rb.left, rb.right - w)))
        else:
            notes.append(f"{name}: rails not found ({rl})")

        nw = region(ly, cell, "NWell")
        if not nw.is_empty():
            b = nw.bbox()
            v["nwell_ybot"][name] = um(b.bottom)
            v["nwell_ytop"][name] = um(b.top)
            v["nwell_xext_left"][name] = um(-b.left)
            v["nwell_xext_right"][name] = um(b.right - w)
            v["nwell_polygons"][name] = nw.count()

        # pSD: full-width bands only (a band that stops short of an edge
        # leaves a gap against the neighbour): the one over the VSS tap and
        # the one over the p devices.
        psd = region(ly, cell, "pSD")
        clip = psd & pya.Region(pya.Box(0, -h, w, 2 * h))
        for yb, yt in rails(clip, w):
            ext = psd.interacting(pya.Region(pya.Box(0, yb, w, yt))).bbox()
            xext = um(min(-ext.left, ext.right - w))
            if yb < 0 < yt:
                v["psd_tap_ybot"][name] = um(yb)
                v["psd_tap_ytop"][name] = um(yt)
                v["psd_tap_xext"][name] = xext
            elif yb > 0 and yt > h / 2:
                v["psd_pmos_ybot"][name] = um(yb)
                v["psd_pmos_ytop"][name] = um(yt)
                v["psd_pmos_xext"][name] = xext
        for k in ("psd_tap_ytop", "psd_pmos_ytop"):
            v[k].setdefault(name, "none")

        # Taps: Activ crossing the rail centre lines, contacts on them.
        act = region(ly, cell, "Activ")
        cont = region(ly, cell, "Cont")
        bands = rails(act, w)   # full-width Activ runs: the tap strips
        for tag, yc in (("vss", 0), ("vdd", h)):
            line = pya.Region(pya.Box(0, yc - 1, w, yc + 1))
            band = [b for b in bands if b[0] < yc < b[1]]
            if not band:
                v[f"tap_{tag}"][name] = "partial" if act.interacting(line).count() else "none"
                continue
            v[f"tap_{tag}"][name] = "full"
            # the strip's own edges (it may merge into device diffusion elsewhere)
            v[f"tap_{tag}_halfheight"][name] = um(max(yc - band[0][0], band[0][1] - yc))
            tb = act.interacting(line).bbox()
            v[f"tap_{tag}_xext"][name] = um(max(-tb.left, tb.right - w))
            cs = sorted({c.bbox().left for c in cont.interacting(line).each()})
            sizes = {(c.bbox().width(), c.bbox().height())
                     for c in cont.interacting(line).each()}
            v[f"tap_{tag}_cont_count"][name] = len(cs)
            v[f"tap_{tag}_cont_per_site"][name] = round(len(cs) / (um(w) / site_w), 4)
            if len(cs) >= 2:
                steps = {b - a for a, b in zip(cs, cs[1:])}
                v[f"tap_{tag}_cont_pitch"][name] = um(min(steps))
                v[f"tap_{tag}_cont_pitch_uniform"][name] = len(steps) == 1
            if cs:
                v[f"tap_{tag}_cont_offset"][name] = um(cs[0])
                # every contact sits at the same offset inside its own site
                sw = round(site_w / dbu)
                v[f"tap_{tag}_cont_offset_in_site"][name] = \
                    ",".join(sorted({str(um(x % sw)) for x in cs}))
                v[f"tap_{tag}_cont_size"][name] = \
                    ",".join(f"{um(a)}x{um(b)}" for a, b in sorted(sizes))
    return core, site_w, site_h, vals, notes


def summary(d):
    """(most common value, spread text) of a {cell: value} dict."""
    if not d:
        return "none", "not found in any cell"
    c = collections.Counter(d.values())
    common, n = c.most_common(1)[0]
    if len(c) == 1:
        return common, f"all {n}"
    others = ", ".join(f"{val}:{cnt}" for val, cnt in c.most_common()[1:])
    odd = sorted(k for k, val in d.items() if val != common)
    return common, f"{n} of {len(d)}; others {others} ({' '.join(odd[:8])}{' ...' if len(odd) > 8 else ''})"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", default=os.path.join(KIT, "gds", "sg13g2_stdcell.gds"))
    ap.add_argument("--lef", default=os.path.join(KIT, "lef", "sg13g2_stdcell.lef"))
    ap.add_argument("--out", default=None, help="report file (default stdout)")
    a = ap.parse_args()
    core, site_w, site_h, vals, notes = measure(a.gds, a.lef)

    widths = sorted(set(vals["width"].values()))
    site_gcd = math.gcd(*[round(x * 1000) for x in widths]) / 1000.0
    height, _ = summary(vals["height"])
    off_site = [k for k, n in vals["width_in_sites"].items() if abs(n - round(n)) > 1e-6]

    def common(key):
        return summary(vals[key])[0] if vals[key] else "none"

    taps_everywhere = all(vals["tap_vss"].get(c) == "full" and vals["tap_vdd"].get(c) == "full"
                          for c in vals["height"])
    # the template: key value, in microns, names as tcl/hap/row.tcl
    tmpl = [
        ("height", height),
        ("site", site_w),
        ("rail_width", common("rail_width")),
        ("rail_layer", "Metal1"),
        ("nwell_ybot", common("nwell_ybot")),
        ("nwell_ytop", common("nwell_ytop")),
        ("nwell_xext", common("nwell_xext_left")),
        ("rail_xext", common("rail_xext")),
        ("tap_policy", "in-cell" if taps_everywhere else "not-every-cell"),
        ("tap_activ_halfheight", common("tap_vss_halfheight")),
        ("tap_activ_xext", common("tap_vss_xext")),
        ("tap_cont_pitch", common("tap_vss_cont_pitch")),
        ("tap_cont_offset", common("tap_vss_cont_offset")),
        ("psd_tap_ytop", common("psd_tap_ytop")),
        ("psd_tap_xext", common("psd_tap_xext")),
        ("psd_pmos_ybot", common("psd_pmos_ybot")),
        ("psd_pmos_ytop", common("psd_pmos_ytop")),
        ("psd_pmos_xext", common("psd_pmos_xext")),
    ]
    lines = [
        "# Row template measured by scripts/measure_row.py (do not edit).",
        f"# gds {os.path.basename(a.gds)}  lef {os.path.basename(a.lef)}",
        f"# {len(vals['height'])} LEF CLASS CORE cells measured (SPACER/ANTENNACELL excluded);"
        " microns, origin = prBoundary lower-left",
        f"# LEF SITE CoreSite {site_w} x {site_h}; gcd of widths {site_gcd};"
        f" cells off the site grid: {len(off_site)} {' '.join(off_site)}",
        "# template (most common value over the cells; spread below):",
    ]
    lines += [f"{k} {v}" for k, v in tmpl]
    lines.append("# spread per measured quantity (value: count):")
    for key in sorted(vals):
        if key in ("width", "width_in_sites"):
            continue
        val, spread = summary(vals[key])
        lines.append(f"#   {key:32s} {val!s:10s} {spread}")
    lines.append(f"#   widths (um) {' '.join(str(x) for x in widths)}")
    lines += [f"# note: {n}" for n in notes]
    text = "\n".join(lines) + "\n"
    if a.out:
        os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
        with open(a.out, "w") as f:
            f.write(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
