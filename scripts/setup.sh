#!/usr/bin/env bash
# Set-up on a fresh machine of the `chip` kind: Debian packages the project uses
# beyond the machine's EDA tools, then a check that every tool is there.
set -euo pipefail
# A failed install is reported, and the checks below decide: what the project
# needs must be there either way.
if [ "$(id -u)" = 0 ] && command -v apt-get >/dev/null; then
    apt-get update -qq || echo "setup: apt-get update failed"
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq tcl make >/dev/null \
        || echo "setup: apt-get install tcl make failed"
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
exit $missing
