#!/usr/bin/env bash
# Lint of hasp_ctrl with Yosys
set -u

here=$(cd "$(dirname "$0")" && pwd)
source_file=${1:-$here/hasp_ctrl.sv}
log=$(mktemp)
trap 'rm -f "$log"' EXIT

# require the tool and the source
if ! command -v yosys >/dev/null 2>&1; then
  echo "lint: yosys not found" >&2
  exit 2
fi
if [ ! -f "$source_file" ]; then
  echo "lint: no source $source_file" >&2
  exit 2
fi

# elaborate, lower processes, then look for latches and drivers
echo "lint: yosys read_slang on $source_file"
yosys -p "read_slang $source_file; hierarchy -check -top hasp_ctrl; proc; \
  select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$sr; check -assert" >"$log" 2>&1
status=$?

# report every warning, since a clean build has none
warnings=$(grep -iE 'warning:|latch inferred|multiple (conflicting )?drivers' "$log")
if [ -n "$warnings" ]; then
  echo "$warnings"
  echo "lint: FAIL, warnings above"
  exit 1
fi
if [ $status -ne 0 ]; then
  grep -iE 'error|assert' "$log"
  echo "lint: FAIL, yosys exit $status"
  exit 1
fi
echo "lint: pass, no latch and no multiple driver"
