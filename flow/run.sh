#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
[ $# -eq 1 ] || { echo "usage: flow/run.sh WORK_DIR" >&2; exit 2; }
mkdir -p "$1"
work=$(cd "$1" && pwd)

# TOOLS
for tool in openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "flow: missing tool: $tool" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1; }
[ -d "${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || { echo "flow: missing sky130_fd_sc_hd Liberty under PDK_ROOT" >&2; exit 1; }

# Yosys's abc hangs when TMPDIR is a long path and TERM is unset or dumb, so TMPDIR is a short
# folder of the run's own under /tmp. HOME is the run's own too, since the tools may write there.
TMPDIR=$(mktemp -d /tmp/sar_flow.XXXXXX)
export TMPDIR
trap 'rm -rf "$TMPDIR"' EXIT
export HOME="$work/home"
mkdir -p "$HOME"

# STOCK FLOW
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
start=$(date +%s)
status=0
(cd "$work" && make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" NUM_CORES=2 \
  OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta || true)" YOSYS_EXE="$(command -v yosys)" \
  finish) > "$work/flow.log" 2>&1 || status=$?
echo "flow_seconds = $(( $(date +%s) - start ))"
if [ "$status" -ne 0 ]; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the stock flow failed (exit $status), see $work/flow.log" >&2
  exit 1
fi

design=sky130hd/trim_sar/base
results="$work/results/$design"
reports="$work/reports/$design"
logs="$work/logs/$design"

# TIMING OF THE ROUTED LAYOUT
# One Liberty corner a session, setup at the slow one and hold at the fast one
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
time_corner() {
  TIMING_LIB="$lib/$2" TIMING_CHECK="$1" ODB="$results/6_final.odb" SPEF="$results/6_final.spef" \
    SAR_SDC_FILE="$root/flow/constraint.sdc" \
    openroad -exit -no_init -no_splash "$root/flow/timing.tcl" > "$work/timing_$1.log" 2>&1 \
    || { tail -n 20 "$work/timing_$1.log" >&2; echo "flow: $1 timing failed" >&2; exit 1; }
}
time_corner setup sky130_fd_sc_hd__ss_100C_1v60.lib
time_corner hold sky130_fd_sc_hd__ff_n40C_1v95.lib

# FIGURES
PYTHONPATH="$root${PYTHONPATH:+:$PYTHONPATH}" python3 -m lagless.flow_report \
  --setup "$work/timing_setup.log" --hold "$work/timing_hold.log" \
  --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
  --metrics "$logs/6_report.json"
