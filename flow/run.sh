#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

# TOOLS
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in openroad yosys klayout make python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no Makefile under $FLOW_HOME" >&2; exit 1; }

# RUN FOLDER
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
base=sky130hd/stavra_trim/base
rm -rf "$work"/{logs,objects,reports,results}

# FLOW
# make runs inside the run folder, so that stray tool files land there too. The
# project's own make flags are dropped, or they would reach the flow's Makefile.
cd "$work"
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish > flow.log 2>&1; then
  tail -n 30 flow.log >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

# ROUTED NETLIST AGAINST RTL
cd "$root"
if ! NETLIST="$work/results/$base/6_final.v" yosys -q -l "$work/equivalence.log" -c flow/equivalence.tcl > /dev/null 2>&1; then
  echo "flow: the routed netlist does not match the RTL, see $work/equivalence.log" >&2
  exit 1
fi

# FIGURES
python3 benches/logic/flow_figures.py "$work/reports/$base" "$work/logs/$base"
