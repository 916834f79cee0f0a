#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# lane_sim.sh                 one lane bench at one corner, stages shown
# ------------------------------------------------------------------------------
# usage: scripts/lane_sim.sh BENCH CORNER OUT_DIR [rows-may-miss]
#
# Runs `signoff sim signoff/lane.toml BENCH --corner CORNER --out OUT_DIR` and
# prints the bench's stage lines while it runs. With rows-may-miss, a run that
# finished but left a row unmet (an untrained table, say) still counts as run.

set -u -o pipefail

bench=$1
corner=$2
out=$3
rows_may_miss=${4:-}
log=$out/spec/$bench/$corner/command.log
summary=$out.log

mkdir -p "$(dirname "$out")"
rm -rf "$out"

signoff sim signoff/lane.toml "$bench" --corner "$corner" --out "$out" > "$summary" 2>&1 &
sim=$!

# stage lines of the bench, as they are written
tail -F -n +1 --pid=$sim -s 2 "$log" 2> /dev/null | grep --line-buffered '^stage: ' | sed -u 's/^stage: /  /'
wait $sim
status=$?

if [ $status -ne 0 ]; then
    # the bench prints model_cpu_minutes last, so its run ended well
    if [ -n "$rows_may_miss" ] && grep -q '^model_cpu_minutes = ' "$log"; then
        echo "  $bench at $corner ran; rows left unmet, as expected here (see $summary)"
        exit 0
    fi
    cat "$summary"
    exit $status
fi
grep '^row ' "$summary" | sed 's/^/  /'
