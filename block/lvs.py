#!/usr/bin/env python3
"""Kit LVS of a placed-and-routed block, hierarchical ("deep") mode.

usage: lvs.py GDS CDL TOPCELL OUTDIR

scripts/kit_lvs.py runs the kit's run_lvs.py flat, right for one cell.  A block
flattened that way carries every cell's pin labels up to its top nets (a net
named "A|Z|ack_out"), which the kit's strict top-port check rejects although
the circuits match.  Here the same run_lvs.py, the same strict port mode and
kit_lvs.py's own verdict (log + every circuit pair of the cross-reference)
are used, with run_mode=deep so cells stay cells.
"""
import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import kit_lvs  # noqa: E402


def main():
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    gds, cdl, top, outdir = sys.argv[1:]
    gds, cdl, outdir = (os.path.abspath(p) for p in (gds, cdl, outdir))
    for p in (gds, cdl):
        if not os.path.isfile(p):
            print(f"block lvs: FAIL no such file {p}")
            return 2
    run_dir = os.path.join(outdir, "run")
    shutil.rmtree(run_dir, ignore_errors=True)   # never read a stale verdict
    os.makedirs(run_dir)
    cmd = [sys.executable, kit_lvs.RUN_LVS, f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", f"--run_dir={run_dir}", "--run_mode=deep"]
    with open(os.path.join(outdir, "run_lvs.log"), "w") as log:
        rc = subprocess.call(cmd, stdout=log, stderr=subprocess.STDOUT, cwd=run_dir)

    base = os.path.basename(gds).split(".")[0]          # run_lvs.py's own naming
    klog = os.path.join(run_dir, f"{base}.log")
    lvsdb = os.path.join(run_dir, f"{base}.lvsdb")
    lines = [f"# kit LVS (deep) of {top}: {gds} vs {cdl}", f"# run_lvs.py rc={rc}"]
    ok = rc == 0
    if not os.path.isfile(klog):
        ok = False
        lines.append(f"no KLayout log {klog}")
    else:
        text = open(klog, errors="replace").read()
        said_match, said_miss = kit_lvs.MATCH in text, kit_lvs.NO_MATCH in text
        lines.append(f"log: match={said_match} mismatch={said_miss}")
        ok = ok and said_match and not said_miss
    if not os.path.isfile(lvsdb):
        ok = False
        lines.append(f"no lvsdb {lvsdb}")
    else:
        xok, xl = kit_lvs.xref_report(lvsdb)
        ok = ok and xok
        lines += xl
    lines.append("block lvs: " + ("match" if ok else "FAIL netlists do not match"))
    text = "\n".join(lines) + "\n"
    with open(os.path.join(outdir, "lvs_summary.txt"), "w") as f:
        f.write(text)
    sys.stdout.write(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
