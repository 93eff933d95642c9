#!/bin/sh
# usage: flow/run.sh  (prints the routed sequencer's slack and violations; logs in build/flow)
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
check=$work/check
threads=2

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
# the same whether started by make or by hand
unset MAKEFLAGS MFLAGS MAKELEVEL

orfs() {
    make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=$threads "$@"
}

flow_var() {
    value=$(orfs -s "print-$1" | sed -n "s|^$1: ||p")
    test -n "$value" || { echo "flow: $1 is not set" >&2; exit 1; }
    echo "$value"
}

fail() {
    echo "flow: $1 failed, see $2" >&2
    exit 1
}

rm -rf "$work"
mkdir -p "$check"

orfs finish >"$work/flow.log" 2>&1 || fail "the stock flow" "$work/flow.log"

results=$(flow_var RESULTS_DIR)
sdc=$(flow_var SDC_FILE)

# one corner loaded at a time
for corner in slow fast; do
    case $corner in
        slow) liberty=$(flow_var SLOW_LIB_FILES) ;;
        fast) liberty=$(flow_var FAST_LIB_FILES) ;;
    esac
    NR_CORNER=$corner NR_LIB=$liberty NR_SDC=$sdc NR_RESULTS=$results NR_OUT=$check \
        openroad -no_init -no_splash -threads $threads -exit "$root/flow/sta.tcl" \
        >"$check/sta_$corner.log" 2>&1 || fail "timing at $corner" "$check/sta_$corner.log"
done

NR_RESULTS=$results NR_OUT=$check \
    openroad -no_init -no_splash -threads $threads -exit "$root/flow/checks.tcl" \
    >"$check/checks.log" 2>&1 || fail "the layout checks" "$check/checks.log"

python3 "$root/scripts/flow_figures.py" "$check"
