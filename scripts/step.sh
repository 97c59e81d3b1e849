#!/usr/bin/env bash
# One sign-off step of one cell, with a progress line before and after:
#   scripts/step.sh CELL STEP DIR CMD...
# runs CMD in DIR (made if missing), its output into build/logs/CELL.STEP.log;
# on failure prints the log's tail and names the cell and step.
cell=$1 step=$2 dir=$3; shift 3
root=$(cd "$(dirname "$0")/.." && pwd)
log=$root/build/logs/$cell.$step.log
mkdir -p "$root/build/logs" "$dir"
printf 'hap: %-12s %-9s ...\n' "$cell" "$step"
t0=$(date +%s.%N)
( cd "$dir" && "$@" ) >"$log" 2>&1
rc=$?
dt=$(awk -v a="$t0" -v b="$(date +%s.%N)" 'BEGIN{printf "%.1f", b-a}')
if [ $rc -ne 0 ]; then
    tail -25 "$log" | sed 's/^/    /'
    printf 'hap: %-12s %-9s FAIL (exit %d, %s s; log %s)\n' "$cell" "$step" $rc "$dt" "${log#$root/}"
    exit $rc
fi
printf 'hap: %-12s %-9s ok   (%s s)\n' "$cell" "$step" "$dt"
echo "$cell $step $dt" >> "$root/build/logs/times.txt"
