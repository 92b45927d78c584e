#!/usr/bin/env bash
# hasp_ctrl through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# check the tools and the installed flow
for tool in yosys openroad make; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool $tool"; exit 1; }
done
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME must name the installed OpenROAD flow scripts"
  exit 1
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "flow: PDK_ROOT must name the folder that holds sky130A"
  exit 1
fi

# start from an empty build/flow
rm -rf "$work"
mkdir -p "$work"
touch "$work/started"

# Run the flow from build/flow, because a few steps write into their working folder. The run ends
# at finish and leaves out the flow's own `make lvs`, which fails as installed: KLayout stops on
# reading the netlist, because its cell calls and the platform's CDL disagree in pin count.
echo "flow: stock OpenROAD flow, sky130hd, results in $work"
cd "$work"
make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish

# the installed flow must be left as it was
written=$(find "$FLOW_HOME" -newer "$work/started" -print -quit)
if [ -n "$written" ]; then
  echo "flow: the run wrote into the installed flow ($written)"
  exit 1
fi
echo "flow: done"
