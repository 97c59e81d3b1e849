#!/usr/bin/env python3
"""Run the kit's KLayout LVS on one cell; exit non-zero unless it matches.

usage: kit_lvs.py [--deep] GDS CDL TOPCELL OUTDIR

Runs $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py (flat, the
kit default, strict top-port mode) into a fresh OUTDIR/run.  --deep keeps the
hierarchy, for a placed block: flattened, every cell's pin labels rise to the
top nets ("A|Z|ack_out") and the strict port check rejects a matching block.  run_lvs.py exits
0 on a mismatch, so the verdict is read back from what it wrote:
  - its KLayout log must say "Congratulations! Netlists match." and must not
    say "Netlists don't match" (the strict port check only shows there), and
  - every circuit pair in the .lvsdb cross-reference must be Match, and
  - (flat) every pin pair of the top circuit must carry the same name on both
    sides: pins on each other's wires (A and P swapped) make a netlist that
    matches up to names, which only the names can tell.
The verdict, the circuit statuses and any unmatched nets/devices are printed
and written to OUTDIR/lvs_summary.txt.
"""
import glob
import os
import shutil
import subprocess
import sys

import klayout.db as pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
RUN_LVS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
MATCH = "Congratulations! Netlists match."
NO_MATCH = "Netlists don't match"


def xref_report(lvsdb, top=None):
    """(all circuits match, lines describing each circuit and its misses);
    with TOP, that circuit's paired pins must also have equal names."""
    lvs = pya.LayoutVsSchematic()
    lvs.read(lvsdb)
    xref = lvs.xref()
    if xref is None:
        return False, ["no cross-reference in the lvsdb"]
    ok, lines = True, []
    good = {pya.NetlistCrossReference.Match, pya.NetlistCrossReference.MatchWithWarning}
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        return False, ["no circuits compared"]
    for cp in pairs:
        a, b = cp.first(), cp.second()
        st = cp.status()
        lines.append(f"circuit {a.name if a else '-'} / {b.name if b else '-'}: {st}")
        if st not in good:
            ok = False
        if a is None or b is None:
            continue
        for kind, each in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                           ("pin", xref.each_pin_pair)):
            for p in each(cp):
                if p.status() in good:
                    continue
                f, s = p.first(), p.second()
                def name(o):
                    if o is None:
                        return "-"
                    if hasattr(o, "expanded_name"):
                        return o.expanded_name()
                    return o.name() if callable(o.name) else o.name
                lines.append(f"  {kind} layout {name(f)} / schematic {name(s)}: {p.status()}")
        if top is None or a.name.upper() != top.upper():
            continue
        for p in xref.each_pin_pair(cp):
            f, s = p.first(), p.second()
            if f is not None and s is not None and f.name().upper() != s.name().upper():
                ok = False
                lines.append(f"  pin layout {f.name()} / schematic {s.name()}: names differ "
                             "(the pin sits on the other's wire)")
    return ok, lines


def main():
    args = sys.argv[1:]
    deep = "--deep" in args
    args = [a for a in args if a != "--deep"]
    if len(args) != 4:
        raise SystemExit(__doc__)
    gds, cdl, top, outdir = args
    gds, cdl, outdir = (os.path.abspath(p) for p in (gds, cdl, outdir))
    for p in (gds, cdl):
        if not os.path.isfile(p):
            print(f"kit_lvs: FAIL no such file {p}")
            return 2
    run_dir = os.path.join(outdir, "run")
    shutil.rmtree(run_dir, ignore_errors=True)   # never read a stale verdict
    os.makedirs(run_dir)
    cmd = [sys.executable, RUN_LVS, f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--run_mode=" + ("deep" if deep else "flat")]
    with open(os.path.join(outdir, "run_lvs.log"), "w") as log:
        rc = subprocess.call(cmd, stdout=log, stderr=subprocess.STDOUT, cwd=run_dir)

    base = os.path.basename(gds).split(".")[0]          # run_lvs.py's own naming
    klog = os.path.join(run_dir, f"{base}.log")
    lvsdb = os.path.join(run_dir, f"{base}.lvsdb")
    lines = [f"# kit LVS ({'deep' if deep else 'flat'}) of {top}: {gds} vs {cdl}",
             f"# run_lvs.py rc={rc}"]
    ok = rc == 0
    if not os.path.isfile(klog):
        ok = False
        lines.append(f"no KLayout log {klog}")
    else:
        text = open(klog, errors="replace").read()
        said_match, said_miss = MATCH in text, NO_MATCH in text
        lines.append(f"log: match={said_match} mismatch={said_miss}")
        ok = ok and said_match and not said_miss
        lines += ["  " + l.strip() for l in text.splitlines()
                  if ("ERROR" in l or "WARNING" in l) and NO_MATCH not in l][:20]
    if not os.path.isfile(lvsdb):
        ok = False
        lines.append(f"no lvsdb {lvsdb}")
    else:
        xok, xl = xref_report(lvsdb, None if deep else top)
        ok = ok and xok
        lines += xl
    lines.append("kit_lvs: " + ("match" if ok else "FAIL netlists do not match"))
    text = "\n".join(lines) + "\n"
    with open(os.path.join(outdir, "lvs_summary.txt"), "w") as f:
        f.write(text)
    sys.stdout.write(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
