#!/usr/bin/env python3
"""Run the kit's KLayout DRC on one cell and count every error it reports.

usage: kit_drc.py GDS TOPCELL OUTDIR [--mp N]
       kit_drc.py --count LYRDB [LYRDB ...]

Runs $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py with
--no_density (a lone cell can never meet fill density), one KLayout thread,
into a fresh OUTDIR/run.  The kit's own pass/fail line reads only some of its
report databases, so the verdict here comes from counting the items of EVERY
.lyrdb the run leaves behind: per-rule counts and a total are printed and
written to OUTDIR/drc_summary.txt.  Exit status is non-zero when the total is
above zero, when no database was written, or when the kit script failed
without reporting anything.
"""
import argparse
import collections
import glob
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET

import klayout.rdb as rdb

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
RUN_DRC = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech",
                       "drc", "run_drc.py")


def count_items(paths):
    """{rule: count} over all items of all given .lyrdb files.

    An item's category may be written 'quoted' and nested (parent.child).
    Each file's total is checked against KLayout's own reading of it."""
    counts = collections.Counter()
    for p in paths:
        root = ET.parse(p).getroot()
        items = root.find("items")
        n = 0
        for item in (items.findall("item") if items is not None else []):
            cat = (item.findtext("category") or "?").strip().strip("'")
            cat = cat.replace("'.'", ".")
            counts[cat] += 1
            n += 1
        db = rdb.ReportDatabase("")
        db.load(p)
        if db.num_items() != n:
            raise SystemExit(f"kit_drc: {p}: counted {n} items, KLayout reads {db.num_items()}")
    return counts


def item_locations(paths, limit=5):
    """{rule: [location text, ...]} for the first few items of each rule.

    Deep-mode items sit in the cell (and orientation variant) where they occur,
    with that cell's coordinates."""
    locs = collections.defaultdict(list)
    for p in paths:
        items = ET.parse(p).getroot().find("items")
        for item in (items.findall("item") if items is not None else []):
            cat = (item.findtext("category") or "?").strip().strip("'").replace("'.'", ".")
            if len(locs[cat]) >= limit:
                continue
            v = item.find("values/value")
            where = (item.findtext("cell") or "").strip()   # cell[:variant], local coordinates
            locs[cat].append(f"in {where} " + ((v.text or "").strip()[:120] if v is not None else ""))
    return locs


def report(counts, locs=None):
    lines = [f"{rule:28s} {n}" for rule, n in sorted(counts.items())]
    if locs:
        for rule in sorted(counts):
            for loc in locs.get(rule, []):
                lines.append(f"  {rule}: {loc}")
    lines.append(f"total {sum(counts.values())}")
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("args", nargs="*")
    ap.add_argument("--count", action="store_true",
                    help="only count the items of the given .lyrdb files")
    ap.add_argument("--mp", type=int, default=1, help="kit --mp (1..2 for CI)")
    a = ap.parse_args()

    if a.count:
        if not a.args:
            ap.error("--count needs at least one .lyrdb")
        counts = count_items(a.args)
        sys.stdout.write(report(counts, item_locations(a.args)))
        return 1 if sum(counts.values()) else 0

    if len(a.args) != 3:
        ap.error("need GDS TOPCELL OUTDIR")
    gds, top, outdir = os.path.abspath(a.args[0]), a.args[1], os.path.abspath(a.args[2])
    if not os.path.isfile(gds):
        print(f"kit_drc: no such GDS {gds}", file=sys.stderr)
        return 2
    run_dir = os.path.join(outdir, "run")
    shutil.rmtree(run_dir, ignore_errors=True)   # never count a stale database
    os.makedirs(run_dir)
    cmd = [sys.executable, RUN_DRC, f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--no_density", f"--mp={a.mp}", "--density_thr=1"]
    with open(os.path.join(outdir, "run_drc.log"), "w") as log:
        rc = subprocess.call(cmd, stdout=log, stderr=subprocess.STDOUT, cwd=run_dir)
    dbs = sorted(glob.glob(os.path.join(run_dir, "**", "*.lyrdb"), recursive=True))
    if not dbs:
        print(f"kit_drc: FAIL no .lyrdb written (run_drc rc={rc}); see {outdir}/run_drc.log")
        return 3
    counts = count_items(dbs)
    total = sum(counts.values())
    text = (f"# kit DRC of {top} in {gds}\n# databases: {' '.join(os.path.basename(d) for d in dbs)}\n"
            f"# run_drc.py rc={rc}\n" + report(counts, item_locations(dbs)))
    with open(os.path.join(outdir, "drc_summary.txt"), "w") as f:
        f.write(text)
    sys.stdout.write(text)
    if total:
        print(f"kit_drc: FAIL {total} error(s)")
        return 1
    if rc != 0:
        print(f"kit_drc: FAIL run_drc.py exited {rc} with no items counted; see {outdir}/run_drc.log")
        return 4
    print("kit_drc: clean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
