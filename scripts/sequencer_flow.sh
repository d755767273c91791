#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow on sky130hd, then a derated slack at each corner.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
config=$root/flow/sequencer/config.mk
work=$root/build/flow/sequencer
results=$work/results/sky130hd/sequencer/base
route_log=$work/logs/sky130hd/sequencer/base/5_2_route.json
liberty=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "sequencer_flow: $*" >&2
    exit 1
}

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not point at the OpenROAD flow"
[[ -n ${PDK_ROOT:-} && -d $liberty ]] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT"
command -v openroad >/dev/null || fail "openroad not found"

# KLayout writes $HOME/.klayout at the GDS merge, so the run gets a home of its own.
rm -rf "$work"
mkdir -p "$work/home/runtime"
chmod 700 "$work/home/runtime"
start=$(date +%s)

HOME=$work/home XDG_RUNTIME_DIR=$work/home/runtime NUM_CORES=2 make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" finish \
    >"$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; fail "flow failed, see $work/flow.log"; }

for file in 6_final.odb 6_final.sdc 6_final.spef; do
    [[ -s $results/$file ]] || fail "missing $results/$file"
done
[[ -s $route_log ]] || fail "missing $route_log"

violations=$(jq -e '."detailedroute__route__drc_errors"' "$route_log") \
    || fail "no detailedroute__route__drc_errors in $route_log"
[[ $violations =~ ^[0-9]+$ ]] || fail "unreadable route violations: $violations"

# every output from a flip-flop of its own through buffers only, so no decode can glitch a line
outputs=59
trace_log=$work/output_trace.log
CORNER_LIB=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib RESULTS=$results \
    openroad -no_init -no_splash -exit "$root/flow/sequencer/output_trace.tcl" >"$trace_log" 2>&1 \
    || { cat "$trace_log" >&2; fail "the output trace failed"; }
! grep -q 'ERROR' "$trace_log" || { cat "$trace_log" >&2; fail "the output trace reported an error"; }
traced=$(sed -n 's/^\([0-9]*\) outputs traced$/\1/p' "$trace_log")
unregistered=$(sed -n 's/^unregistered_outputs = //p' "$trace_log")
[[ $traced == "$outputs" ]] || { cat "$trace_log" >&2; fail "traced ${traced:-no} outputs, the sequencer has $outputs"; }
[[ $unregistered =~ ^[0-9]+$ ]] || { cat "$trace_log" >&2; fail "no count of unregistered outputs"; }
grep '^unregistered output ' "$trace_log" || true

# one session per corner, so each is timed with its own Liberty alone
number='^-?[0-9]+(\.[0-9]+)?$'
setup_worst=
hold_worst=
for corner in slow:sky130_fd_sc_hd__ss_100C_1v60.lib fast:sky130_fd_sc_hd__ff_n40C_1v95.lib; do
    name=${corner%%:*}
    log=$work/slack_$name.log
    CORNER_LIB=$liberty/${corner#*:} RESULTS=$results \
        openroad -no_init -no_splash -exit "$root/flow/sequencer/corner_slack.tcl" >"$log" 2>&1 \
        || { cat "$log" >&2; fail "OpenSTA failed at the $name corner"; }
    ! grep -q 'ERROR' "$log" || { cat "$log" >&2; fail "OpenSTA reported an error at the $name corner"; }

    setup=$(sed -n 's/^corner_setup_slack = //p' "$log")
    hold=$(sed -n 's/^corner_hold_slack = //p' "$log")
    setup_plain=$(sed -n 's/^corner_setup_slack_plain = //p' "$log")
    hold_plain=$(sed -n 's/^corner_hold_slack_plain = //p' "$log")
    for value in "$setup" "$hold" "$setup_plain" "$hold_plain"; do
        [[ $value =~ $number ]] || { cat "$log" >&2; fail "no slack read at the $name corner"; }
    done

    # an unconstrained design reports an infinite slack
    awk -v a="$setup" -v b="$hold" 'BEGIN { exit !(a < 1000 && b < 1000) }' \
        || fail "slack beyond a clock period at the $name corner, so nothing was timed"
    echo "$name corner: setup slack $setup ns derated, $setup_plain ns not; hold slack $hold ns derated, $hold_plain ns not"
    sed -n "s/^corner_\(setup\|hold\)_path_plain = /  worst \1 path, not derated: /p; s/^corner_\(setup\|hold\)_path = /  worst \1 path, derated: /p" "$log"

    setup_worst=$(awk -v a="$setup" -v b="$setup_worst" 'BEGIN { print (b == "" || a + 0 < b + 0) ? a : b }')
    hold_worst=$(awk -v a="$hold" -v b="$hold_worst" 'BEGIN { print (b == "" || a + 0 < b + 0) ? a : b }')
done

echo "sequencer flow took $(( $(date +%s) - start )) s"
echo "route_violations = $violations"
echo "unregistered_outputs = $unregistered"
echo "setup_slack_ns = $setup_worst"
echo "hold_slack_ns = $hold_worst"
