#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
work=${WORK_HOME:-$root/build/flow}
export FLOW_HOME PDK_ROOT

rm -rf "$work"
mkdir -p "$work"
log=$work/flow.log
echo "flow log: $log"

# The flow looks for its tools under its own tree unless told where they are.
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-1}" \
  OPENROAD_EXE="$(command -v openroad)" \
  OPENSTA_EXE="$(command -v sta)" \
  YOSYS_EXE="$(command -v yosys)" \
  finish "$@") > "$log" 2>&1
then
  tail -n 30 "$log" >&2
  echo "flow failed, see $log" >&2
  exit 1
fi
