#!/usr/bin/env bash
# Set-up on a fresh machine of the `chip` kind: Debian packages the project uses
# beyond the machine's EDA tools, LibreLane (PyPI) in a venv under build/, then
# a check that every tool is there.
set -euo pipefail
cd "$(dirname "$0")/.."
# A failed install is reported, and the checks below decide: what the project
# needs must be there either way.
if [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null; then
    apt-get update -qq || echo "setup: apt-get update failed"
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcl make >/dev/null \
        || echo "setup: apt-get install tcl make failed"
fi
# LibreLane for the LibreLane recipe (recipes/librelane/), in a venv of its
# own under build/: 3.0.12, the last release whose STA steps run on the
# installed OpenROAD/OpenSTA (3.0.13 and newer stop at their first timing step).
# The flow itself runs the machine's tools from PATH (no nix, no docker).
librelane_version=3.0.12
venv=build/librelane-venv
if ! "$venv/bin/python" -c "import importlib.metadata as m, sys; sys.exit(m.version('librelane') != '$librelane_version')" 2>/dev/null; then
    rm -rf "$venv"
    { python3 -m venv "$venv" && "$venv/bin/python" -m pip install -q --disable-pip-version-check "librelane==$librelane_version"; } \
        || echo "setup: pip install librelane==$librelane_version into $venv failed"
fi
missing=0
for t in tclsh magic netgen klayout ngspice iverilog yosys openroad sta; do
    command -v "$t" >/dev/null || { echo "setup: $t not found on PATH"; missing=1; }
done
py=${PYTHON_EXE:-/opt/eda/bin/python3}
"$py" -c 'import klayout.db' 2>/dev/null || { echo "setup: $py lacks the klayout module"; missing=1; }
pdk=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
[ -d "$pdk/libs.tech/magic" ] || { echo "setup: nokit: no ihp-sg13g2 under ${PDK_ROOT:-/opt/pdk}"; missing=1; }
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || { echo "setup: FLOW_HOME has no ihp-sg13g2 platform"; missing=1; }
"$venv/bin/librelane" --version >/dev/null 2>&1 || { echo "setup: $venv has no working librelane"; missing=1; }
exit $missing
