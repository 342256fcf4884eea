#!/usr/bin/env bash
# seq through the kit's stock OpenROAD flow, then its routing, slack and flip-flop leakage
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

fail() {
    echo "flow: $*" >&2
    exit 1
}

# tools and kit
for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -d "${PDK_ROOT:-}/ihp-sg13g2" ] || fail "no ihp-sg13g2 kit under PDK_ROOT"

# work folder, outside the flow and outside the tracked tree
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
case "$work/" in
    "$(realpath "$FLOW_HOME")"/*) fail "work folder $work lies inside FLOW_HOME" ;;
    "$root/build/"*) ;;
    "$root/"*) fail "work folder $work lies inside the repository" ;;
esac
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
    WORK_HOME="$work" NUM_CORES=1)
results=$work/results/ihp-sg13g2/seq/base
logs=$work/logs/ihp-sg13g2/seq/base

# flow
if ! "${orfs[@]}" finish >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "the flow left no $file"
done

# detailed router's violations
python3 - "$logs/5_2_route.json" <<'EOF'
import json
import sys

metrics = json.load(open(sys.argv[1]))
print(f"route_violations = {int(metrics['detailedroute__route__drc_errors'])}")
EOF

# the corners' Liberty, as config.mk gives it to the flow
liberty() {
    "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: *//p"
}
slow_libs=$(liberty SLOW_LIB_FILES)
fast_libs=$(liberty FAST_LIB_FILES)
for lib in $slow_libs $fast_libs; do
    [ -f "$lib" ] || fail "no Liberty file $lib"
done
[ -n "$slow_libs" ] && [ -n "$fast_libs" ] || fail "config.mk gives no slow or fast Liberty"

# slack, one corner a session, on the routed design and the flow's extraction
cat >"$work/sta.tcl" <<'EOF'
read_db $env(ODB)
foreach lib $env(LIBS) { read_liberty $lib }
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
read_spef $env(SPEF)
report_parasitic_annotation -report_unannotated

sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
if { $problems ne "" } {
    puts $problems
    error "check_setup finds unconstrained or unclocked paths"
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [worst_slack -max]
set hold [worst_slack -min]
if { abs($setup) > 1e6 || abs($hold) > 1e6 } {
    error "no constrained path at $env(CORNER)"
}
puts "setup_slack_$env(CORNER)_ns = [format %.3f $setup]"
puts "hold_slack_$env(CORNER)_ns = [format %.3f $hold]"
EOF

timing() {
    local corner=$1 libs=$2
    CORNER=$corner LIBS=$libs ODB=$results/6_final.odb SPEF=$results/6_final.spef \
        SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -threads 1 -exit "$work/sta.tcl" >"$work/sta_$corner.log" 2>&1 ||
        fail "timing at the $corner corner failed, see $work/sta_$corner.log"
    grep -E "^(setup|hold)_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$work/sta_$corner.log" ||
        fail "no slack in $work/sta_$corner.log"
}
timing slow "$slow_libs"
timing fast "$fast_libs"

# flip-flop leakage with the clock gated
# An estimate from Liberty (each cell's state-averaged leakage) at the slow corner, 1.08 V
# and 125 C, the kit's hottest view. The session reads no SDC, so no clock runs and every
# net is held still.
cat >"$work/power.tcl" <<'EOF'
read_db $env(ODB)
foreach lib $env(LIBS) { read_liberty $lib }
read_spef $env(SPEF)
set_power_activity -global -density 0
set_power_activity -input -density 0
report_power -digits 6
report_power -instances [all_registers] -digits 6
report_power -format json -digits 6 > $env(JSON)
EOF
LIBS=$slow_libs ODB=$results/6_final.odb SPEF=$results/6_final.spef JSON=$work/power_slow.json \
    openroad -no_init -no_splash -threads 1 -exit "$work/power.tcl" >"$work/power_slow.log" 2>&1 ||
    fail "report_power failed, see $work/power_slow.log"
python3 - "$work/power_slow.json" $slow_libs <<'EOF'
import json
import re
import sys

power = json.load(open(sys.argv[1]))
sequential = power["Sequential"]
if sequential["internal"] != 0 or sequential["switching"] != 0:
    sys.exit("flow: the flip-flops still switch in the power run")
volts = {float(re.search(r"^\s*nom_voltage\s*:\s*([0-9.]+)", open(lib).read(), re.M).group(1))
         for lib in sys.argv[2:]}
if len(volts) != 1:
    sys.exit(f"flow: the slow Liberty files disagree on the supply ({sorted(volts)})")
print(f"flop_leakage_ua = {sequential['leakage'] / volts.pop() * 1e6:.4g}")
EOF
