#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh  OpenROAD flow of the sequencer and its figures
# ------------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/orfs"
: "${FLOW_HOME:?FLOW_HOME is not set}"

platform="$FLOW_HOME/platforms/ihp-sg13g2"
results="$work/results/ihp-sg13g2/rx_sequencer/base"
reports="$work/reports/ihp-sg13g2/rx_sequencer/base"
logs="$work/logs/ihp-sg13g2/rx_sequencer/base"

fail() {
    echo "flow: $1" >&2
    exit 1
}

mkdir -p "$work"
cd "$work"

# ------------------------------------------------------------------------------
# Stock flow, synthesis to final report
# ------------------------------------------------------------------------------

make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    SEQ_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > flow.log 2>&1 || {
    tail -n 40 flow.log >&2
    fail "ORFS stopped, see $work/flow.log"
}

# ------------------------------------------------------------------------------
# Timing, one corner a session
# ------------------------------------------------------------------------------

check_corner() {
    SEQ_CORNER="$1" SEQ_LIB="$2" SEQ_OUT="$work/checks_$1.txt" \
    SEQ_ODB="$results/6_final.odb" SEQ_SPEF="$results/6_final.spef" \
    SEQ_SDC_FILE="$root/flow/rx_sequencer.sdc" \
        openroad -no_init -no_splash -exit "$root/flow/checks.tcl" > "checks_$1.log" 2>&1 ||
        fail "checks at the $1 corner stopped, see $work/checks_$1.log"
}

check_corner slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
check_corner fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"

# ------------------------------------------------------------------------------
# Layout DRC
# ------------------------------------------------------------------------------

# The density rules are left out. They hold over a whole chip, and this block
# sits inside the macro, whose fill sets its density.
klayout -b -zz \
    -rd in_gds="$results/6_final.gds" \
    -rd report_file="$work/drc.lyrdb" \
    -rd threads=1 \
    -rd densityRules=false \
    -r "$platform/drc/sg13g2_minimal.lydrc" > drc.log 2>&1 ||
    fail "KLayout DRC stopped, see $work/drc.log"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

python3 "$root/flow/flow_report.py" \
    --route-log  "$logs/5_2_route.log" \
    --route-drc  "$reports/5_route_drc.rpt" \
    --slow       "$work/checks_slow.txt" \
    --fast       "$work/checks_fast.txt" \
    --layout-drc "$work/drc.lyrdb"
