#!/usr/bin/env bash
# Runs the full transistor lock (the loop bench) at one corner, times it, and records what it
# printed in docs/runs/lock_<corner>.txt. A failed run is recorded too, and this exits non-zero.
set -uo pipefail
cd "$(dirname "$0")/.."
corner=${1:-tt}
out=docs/runs/lock_$corner.txt
start=$(date +%s)
log=$(signoff sim signoff/pll.toml loop --corner "$corner" 2>&1); rc=$?
secs=$(( $(date +%s) - start ))
cmdlog=build/signoff/pll.sim.loop/spec/loop/$corner/command.log
{
  echo "# Full transistor lock at $corner: written by tools/record_lock.sh (make lock-full)"
  echo "# command: signoff sim signoff/pll.toml loop --corner $corner"
  echo "# date: $(date -u +%Y-%m-%dT%H:%MZ); wall time: $((secs / 60)) min $((secs % 60)) s on one ngspice thread; exit $rc"
  echo "## what the bench printed"
  [ -f "$cmdlog" ] && cat "$cmdlog" || echo "(no command log)"
  echo "## signoff's summary"
  echo "$log"
} > "$out"
echo "recorded $out (exit $rc, $secs s)"
exit $rc
