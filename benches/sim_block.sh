#!/usr/bin/env bash
# Runs one ngspice deck at one corner while designing: the same kit models, corner settings,
# kit standard cells and leaf cells that signoff supplies, written into build/dev/DECK/CORNER.
# Sign-off itself runs the benches through `signoff`; this is only the designer's loop.
#   benches/sim_block.sh DECK [tt|ss|ff] [TEMP]
#   benches/sim_block.sh --prepare DIR [tt|ss|ff] [TEMP]   writes DIR/header.spice and
#       DIR/cells.spice and prints the SIGNOFF_* settings a command bench reads
# A crossing of the specification's ranges sets each axis apart (options before DECK or --prepare):
#   --vdd V          supply (default: the corner's, 1.8 / 1.71 / 1.89 V)
#   --rc nom|high|low  the kit's resistor and capacitor corner (default: the corner's)
#   --out DIR        run folder (default build/dev/DECK/CORNER_TEMP, with _VDDv_rcRC when set)
#   --seed N         the kit's mismatch on (MC_MM_SWITCH=1) with .option seed=N, as sign-off's
#                    mismatch samples are; the run folder gets _seedN
#   benches/sim_block.sh --vdd 1.71 --rc low --out build/x benches/blocks/pfd_reset.sp ff 125
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
prepare="" vdd_override="" rc_override="" out="" seed=""
while [ $# -gt 0 ]; do
  case $1 in
    --vdd) vdd_override=$2; shift 2 ;;
    --rc) rc_override=$2; shift 2 ;;
    --out) out=$2; shift 2 ;;
    --seed) seed=$2; shift 2 ;;
    *) break ;;
  esac
done
if [ "${1:-}" = "--prepare" ]; then prepare=$2; shift 2; else deck=$1; shift; fi
corner=${1:-tt}; temp_override=${2:-}
case $corner in
  tt) fet=tt rcc=nom  temp=27  vdd=1.8 ;;
  ss) fet=ss rcc=high temp=125 vdd=1.71 ;;
  ff) fet=ff rcc=low  temp=-40 vdd=1.89 ;;
  *) echo "sim_block: unknown corner '$corner' (tt, ss or ff)" >&2; exit 2 ;;
esac
[ -n "$temp_override" ] && temp=$temp_override
[ -n "$vdd_override" ] && vdd=$vdd_override
[ -n "$rc_override" ] && rcc=$rc_override
[ -z "$seed" ] || [[ $seed =~ ^[1-9][0-9]{0,8}$ ]] \
  || { echo "sim_block: seed '$seed' is not a whole number 1 ... 999999999" >&2; exit 2; }
case $rcc in
  nom)  res=nom cap=nom rc=res_typical__cap_typical ;;
  high) res=high cap=high rc=res_high__cap_high ;;
  low)  res=low cap=low rc=res_low__cap_low ;;
  *) echo "sim_block: unknown res/cap corner '$rcc' (nom, high or low)" >&2; exit 2 ;;
esac
python3 -c "import sys; v = float(sys.argv[1]); sys.exit(0 if 1.0 < v < 2.0 else 1)" "$vdd" 2>/dev/null \
  || { echo "sim_block: vdd '$vdd' is not a supply in volts (1.0 ... 2.0)" >&2; exit 2; }
: "${PDK_ROOT:?PDK_ROOT is not set}"
k=$PDK_ROOT/sky130A/libs.tech/combined

header() {
  echo "* $corner, $vdd V, $temp C, res/cap $rcc (development run)"
  echo ".param MC_MM_SWITCH=$([ -n "$seed" ] && echo 1 || echo 0) MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
  for f in continuous/parameters_fet_$fet continuous/parameters_res_$res continuous/parameters_cap_$cap \
           continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
           continuous/models_resistors continuous/models_capacitors corners/$fet corners/$fet/specialized_cells \
           rescap/$rc rescap/${rc}__lin; do
    echo ".include $k/$f.spice"
  done
  [ -n "$seed" ] && echo ".option seed=$seed"
  echo ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
}

cells() {  # cells as listed in signoff/pll.toml; a drawn one (a [[cell]] with a layout) from
           # the netlist its [[cell]] names as `extracted` (make netlist), else from Magic's
           # extraction, build/extracted/CELL.spice (make extract), as sign-off simulates it
  python3 - "$root" <<'PY'
import sys, tomllib, pathlib
root = pathlib.Path(sys.argv[1])
conf = tomllib.loads((root / "signoff/pll.toml").read_text())
lib = conf["library"]
drawn = {c["name"]: c for c in conf.get("cell", []) if c.get("layout")}
for cell in lib["cells"]:
    if cell in drawn:
        p = root / drawn[cell].get("extracted", f"build/extracted/{cell}.spice")
        if not p.exists():
            sys.exit(f"sim_block: drawn cell {cell} has no extraction {p}: run make netlist")
    else:
        p = root / lib["schematic"].format(cell=cell)
        if not p.exists():
            sys.exit(f"sim_block: cell {cell} has no file {p}")
    print(p.read_text())
PY
}

if [ -n "$prepare" ]; then
  mkdir -p "$prepare"
  header > "$prepare/header.spice"
  cells > "$prepare/cells.spice"
  dir=$(cd "$prepare" && pwd)
  echo "SIGNOFF_HEADER=$dir/header.spice SIGNOFF_NETLIST=$dir/cells.spice SIGNOFF_DIR=$dir SIGNOFF_CORNER=$corner SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp"
  exit 0
fi

[ -f "$deck" ] || { echo "sim_block: no deck '$deck'" >&2; exit 2; }
name=$(basename "$deck" .sp)
dir=$root/build/dev/$name/${corner}_${temp}
[ -n "$vdd_override$rc_override" ] && dir=${dir}_${vdd}v_rc${rcc}
[ -n "$seed" ] && dir=${dir}_seed$seed
[ -n "$out" ] && dir=$out
mkdir -p "$dir"
{ header; cells; sed "1d; s#\$ROOT#$root#g" "$deck"; } > "$dir/run.sp"
cd "$dir"
printf "set ngbehavior=hsa\nset num_threads=1\n" > .spiceinit
ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; echo "sim_block: ngspice failed, see $dir/run.log" >&2; exit 1; }
grep -E '^[a-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+ *$' run.log || true
echo "log: $dir/run.log"
