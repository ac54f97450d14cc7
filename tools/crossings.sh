#!/usr/bin/env bash
# Each block's shortest bench (benches/blocks/*.sp) at the crossings of the specification's
# ranges (supply 1.71 ... 1.89 V, -40 ... 125 C, ss/tt/ff, the kit's res/cap high/low), outside
# CI: two ngspice runs at once, one thread each (benches/sim_block.sh), then the figures and a
# verdict for each against its budget in docs/runs/crossings.md (tools/crossings.py).
#   tools/crossings.sh                      every deck at every crossing (make crossings)
#   CROSSINGS_SKIP="vint_low_end cint_hold@a" tools/crossings.sh   leave decks out, everywhere or
#       at one crossing (recorded as not run, with CROSSINGS_WHY as the reason)
#   CROSSINGS_ONLY="a b" tools/crossings.sh            only these crossings
#   CROSSINGS_RESUME=1 tools/crossings.sh   keep the last run's folders and run only what it left
#       out or did not finish (the record names the resumption and its time)
# Run folders: build/crossings/<crossing>/<deck>/ (run.sp, run.log, status).
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
out=build/crossings
jobs=2

# crossing  process  vdd  temp  res/cap    (what it crosses)
crossings="a ss 1.71 -40 high
b ff 1.71 125 low
c ff 1.89 -40 high
d ss 1.71 125 low"
# decks, longest first, so that the two slots end together
decks="vint_low_end cp_mismatch divider_n pfd_reset divider_fmax ctl_comp_dc vint_buf cint_hold
ring_vco_start buf_cml2cmos_duty vreg_step vreg_psr bias_dc"

skip=" ${CROSSINGS_SKIP:-} "
only=" ${CROSSINGS_ONLY:-a b c d} "
command -v ngspice > /dev/null || { echo "crossings: ngspice is not on PATH" >&2; exit 2; }
[ -f build/netlist/ring_core.spice ] || { echo "crossings: no build/netlist/ring_core.spice (make netlist)" >&2; exit 2; }

t0=$(date -u +%s)
if [ "${CROSSINGS_RESUME:-0}" = 1 ]; then
  [ -f "$out/run.info" ] || { echo "crossings: nothing to resume in $out" >&2; exit 2; }
  sed -i 's/^ended /paused /' "$out/run.info"
  echo "resumed $t0 $(git rev-parse HEAD) skip ${CROSSINGS_SKIP:-}" >> "$out/run.info"
else
  rm -rf "$out" && mkdir -p "$out"
  {
    echo "started $t0"
    echo "commit $(git rev-parse HEAD)"
    echo "skip ${CROSSINGS_SKIP:-}"
    echo "why ${CROSSINGS_WHY:-}"
    echo "$crossings" | sed 's/^/crossing /'
  } > "$out/run.info"
fi
# the files the runs read, hashed before the runs and after them (a file changed meanwhile is
# named in the record); "modified" when the working tree differs from the commit
files() {
  for f in benches/sim_block.sh benches/blocks/*.sp analog/*.spice build/netlist/ring_core.spice; do
    state=clean
    git ls-files --error-unmatch "$f" > /dev/null 2>&1 || state=untracked
    [ $state = clean ] && ! git diff --quiet HEAD -- "$f" && state=modified
    echo "$1 $f $(sha256sum "$f" | cut -c1-12) $state"
  done
}
if [ "${CROSSINGS_RESUME:-0}" = 1 ]; then files rbefore >> "$out/run.info"; else files before >> "$out/run.info"; fi

list=""
while read -r x fet vdd temp rc; do
  case $only in *" $x "*) ;; *) continue ;; esac
  for d in $decks; do
    if case $skip in *" $d "*|*" $d@$x "*) true ;; *) false ;; esac; then
      mkdir -p "$out/$x/$d" && echo "notrun ${CROSSINGS_WHY:-left out of this run (CROSSINGS_SKIP)}" > "$out/$x/$d/status"
      continue
    fi
    if [ "${CROSSINGS_RESUME:-0}" = 1 ] && [ -f "$out/$x/$d/status" ] && grep -q '^ran ' "$out/$x/$d/status"; then
      continue
    fi
    list+="$d $x $fet $vdd $temp $rc"$'\n'
  done
done <<< "$crossings"
# decks longest first across all crossings
list=$(for d in $decks; do grep "^$d " <<< "$list"; done)

one() {  # deck crossing process vdd temp rc
  local d=$1 x=$2 fet=$3 vdd=$4 temp=$5 rc=$6 dir=$out/$2/$1 s e rc_
  mkdir -p "$dir"
  s=$(date -u +%s)
  bash benches/sim_block.sh --vdd "$vdd" --rc "$rc" --out "$dir" "benches/blocks/$d.sp" "$fet" "$temp" > "$dir/sim.out" 2>&1
  rc_=$?
  e=$(date -u +%s)
  echo "ran $rc_ $s $e" > "$dir/status"
  echo "crossings: $x $d exit $rc_ $((e - s)) s"
}
export -f one
export out
echo "$list" | xargs -r -P "$jobs" -L 1 bash -c 'one "$@"' _

t1=$(date -u +%s)
files after >> "$out/run.info"
echo "ended $t1" >> "$out/run.info"
python3 tools/crossings.py report "$out" > docs/runs/crossings.md.new && mv docs/runs/crossings.md.new docs/runs/crossings.md
status=$?
echo "crossings: docs/runs/crossings.md ($(( (t1 - t0) / 60 )) min)"
exit $status
