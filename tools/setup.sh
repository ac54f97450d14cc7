#!/usr/bin/env bash
# All set-up on a fresh machine of this project's kind: Debian packages, Python packages, and a
# check that the tools the benches call are on PATH. Safe to run again.
set -euo pipefail
cd "$(dirname "$0")/.."
need_apt=()
command -v make >/dev/null 2>&1 || need_apt+=(make)
command -v ngspice >/dev/null 2>&1 || need_apt+=(ngspice)
command -v python3 >/dev/null 2>&1 || need_apt+=(python3 python3-pip)
if [ ${#need_apt[@]} -gt 0 ]; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq --no-install-recommends "${need_apt[@]}"
fi
python3 -m pip install -q --disable-pip-version-check -r requirements.txt
for tool in ngspice signoff iverilog yosys magic netgen openroad klayout; do
  command -v "$tool" >/dev/null 2>&1 || { echo "setup: '$tool' is needed on PATH and is missing" >&2; exit 1; }
done
: "${PDK_ROOT:?setup: PDK_ROOT must point at the process kits (sky130A)}"
[ -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ] || { echo "setup: no sky130A kit under $PDK_ROOT" >&2; exit 1; }
[ -f "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" ] || { echo "setup: no Magic set-up for sky130A under $PDK_ROOT" >&2; exit 1; }
: "${FLOW_HOME:?setup: FLOW_HOME must point at the OpenROAD flow scripts (the flow bench)}"
[ -d "$FLOW_HOME/platforms/sky130hd" ] || { echo "setup: no sky130hd platform under $FLOW_HOME" >&2; exit 1; }
echo "setup: done"
