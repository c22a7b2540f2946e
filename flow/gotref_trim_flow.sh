#!/usr/bin/env bash
# The trim decoder (gotref_trim) through the kit's stock OpenROAD flow (Gotref
# specification, §11; Gotref design review, R5).
#
#   flow/gotref_trim_flow.sh [WORK_DIR]
#
# WORK_DIR defaults to $SIGNOFF_DIR (the bench's run folder), else build/logic/flow; it
# must lie outside $FLOW_HOME. The script writes the flow's config.mk there, copies the
# SDC (flow/gotref_trim.sdc), the power grid (flow/gotref_trim_pdn.tcl) and the
# per-corner slack report (flow/gotref_trim_slack.tcl) beside it, and runs the stock flow
# ($FLOW_HOME/Makefile, PLATFORM=ihp-sg13g2) to its final report, WORK_HOME in
# WORK_DIR/orfs:
# - the netlist is the project's own Yosys netlist, build/logic/gotref_trim.v (`make
#   logic`): the one that the logic bench simulates, from the Yosys run that also gives
#   the transistor-level netlist;
# - CORNERS = slow fast, with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
#   Liberty: the flow repairs and times both; the SDC puts a virtual clock on the
#   pin-to-tap paths, input and output delays, and a 5 % derate;
# - a tiny core: 34 x 34 um for some 500 um2 of cells, with a grid of its own (the
#   platform's TopMetal straps need a core of about 55 um).
# Then it prints, from the flow's own reports (flow/gotref_trim_reports.py):
#   route_violations = N     DRC violations left by the detailed router
#   slack_slow_ns = X        worst of setup and hold slack at the slow corner
#   slack_fast_ns = Y        the same at the fast corner
# Any failed step, missing report or unparsed value exits non-zero.
#
# The Liberty is characterised from 1.08 V up, and the macro runs from 0.9 V: these
# figures hold at the Liberty's corners only. The decoder's function at 0.9 V is shown
# on the cells' transistors, where the trim bench drives the whole circuit through the
# trim pins at the slow corner.
#
# NUM_CORES (default 2) sets OpenROAD's threads.
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD

die() { echo "gotref_trim_flow: $*" >&2; exit 1; }

: "${FLOW_HOME:?FLOW_HOME must name the stock flow (ORFS flow folder)}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
[ -f "$FLOW_HOME/Makefile" ] || die "no Makefile in FLOW_HOME=$FLOW_HOME"
for tool in make python3; do
    command -v "$tool" >/dev/null || die "missing tool: $tool"
done

work=$(realpath -m -- "${1:-${SIGNOFF_DIR:-build/logic/flow}}")
flow_home=$(realpath -e -- "$FLOW_HOME")
case "$work/" in "$flow_home"/*) die "work folder $work lies inside FLOW_HOME";; esac
mkdir -p "$work"

netlist=$root/build/logic/gotref_trim.v
[ -f "$netlist" ] || die "$netlist: no such file (run make first)"
[ "$netlist" -nt "$root/rtl/gotref_trim.sv" ] || die "$netlist is older than rtl/gotref_trim.sv (run make)"
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
slow_lib=$lib/sg13g2_stdcell_slow_1p08V_125C.lib
fast_lib=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib
for f in "$slow_lib" "$fast_lib"; do [ -f "$f" ] || die "$f: no such file"; done

# A fresh run each time: nothing of an earlier run may stand in for a report.
rm -rf "$work/orfs"
cp "$root/flow/gotref_trim.sdc" "$work/gotref_trim.sdc"
cp "$root/flow/gotref_trim_slack.tcl" "$work/gotref_trim_slack.tcl"
cp "$root/flow/gotref_trim_pdn.tcl" "$work/gotref_trim_pdn.tcl"

cat > "$work/config.mk" <<EOF
# Written by flow/gotref_trim_flow.sh: the trim decoder in the stock flow.
export DESIGN_NAME = gotref_trim
export PLATFORM = ihp-sg13g2

# The project's own gate-level netlist: synthesis is not repeated.
export SYNTH_NETLIST_FILES = $netlist
export SDC_FILE = $work/gotref_trim.sdc

# Both Liberty corners of the kit, repaired and timed together.
export CORNERS = slow fast
export SLOW_LIB_FILES = $slow_lib
export FAST_LIB_FILES = $fast_lib
export HOLD_SLACK_MARGIN = 0.1

# 43 cells, some 425 um2, and the buffers that the flow adds where a trim pin fans out
# to more gates than the Liberty allows (8): a 34 x 34 um core, under half used, in a
# 5 um margin that holds the power ring of flow/gotref_trim_pdn.tcl.
export DIE_AREA = 0 0 44 44
export CORE_AREA = 5 5 39 39
export PLACE_DENSITY = 0.6
export PDN_TCL = $work/gotref_trim_pdn.tcl

# No buffer on the ports: each tap drives one switch gate and each trim bit comes from a
# pin of the macro; in an always-on block every added cell is leakage.
export DONT_BUFFER_PORTS = 1

# Detailed routing stops after this many iterations, not after a time.
export DETAILED_ROUTE_END_ITERATION = 20

# The per-corner slack report, after the flow's own final report.
export POST_FINAL_REPORT_TCL = $work/gotref_trim_slack.tcl
EOF

cores=${NUM_CORES:-2}
log=$work/flow.log
start=$(date +%s)
echo "gotref_trim_flow: stock flow in $work/orfs (NUM_CORES=$cores), log $log"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$work/config.mk" \
        WORK_HOME="$work/orfs" FLOW_HOME="$FLOW_HOME" NUM_CORES="$cores" finish) \
        > "$log" 2>&1; then
    tail -n 30 "$log" >&2
    die "the stock flow failed, see $log"
fi
echo "gotref_trim_flow: stock flow done in $(( $(date +%s) - start )) s"

python3 "$root/flow/gotref_trim_reports.py" "$work/orfs" --design gotref_trim --platform ihp-sg13g2
