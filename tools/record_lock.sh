#!/usr/bin/env bash
# The full transistor lock (benches/loop.py --form full) at one corner, with the same models
# and cells as sign-off (benches/sim_block.sh --prepare), timed; what it printed is recorded in
# docs/runs/lock_<corner>.txt. A failed run is recorded too, and this exits non-zero.
set -uo pipefail
cd "$(dirname "$0")/.."
corner=${1:-tt}
most=${2:-}             # optional: the most cycles the full run may take (benches/loop.py --most)
dir=build/lock_full/$corner
rm -rf "$dir"
settings=$(benches/sim_block.sh --prepare "$dir" "$corner") || exit 1
out=docs/runs/lock_$corner.txt
start=$(date +%s)
# printed as it runs (the full run reports its phase errors every few cycles with the time it
# has taken), and kept for the record
tmp=$(mktemp)
env $settings python3 -u benches/loop.py --form full ${most:+--most $most} 2>&1 | tee "$tmp"; rc=${PIPESTATUS[0]}
log=$(cat "$tmp"); rm -f "$tmp"
secs=$(( $(date +%s) - start ))
{
  echo "# Full transistor lock at $corner: written by tools/record_lock.sh (make lock)."
  echo "# command: python3 benches/loop.py --form full${most:+ --most $most}, models and cells as sign-off supplies them"
  echo "# date: $(date -u +%Y-%m-%dT%H:%MZ); wall time: $((secs / 60)) min $((secs % 60)) s (single-threaded ngspice runs, the two drift runs side by side); exit $rc"
  echo "$log"
} > "$out"
echo "recorded $out (exit $rc, $((secs / 60)) min $((secs % 60)) s)"
exit $rc
