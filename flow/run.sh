#!/usr/bin/env bash
set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

root=$(pwd)
source_dir="$root/flow"
design=${1:-seq}

# BLOCKS
case "$design" in
    seq) config=config.mk sdc=constraint.sdc ;;
    seq4) config=seq4.mk sdc=seq4.sdc ;;
    *) fail "no flow for block '$design'" ;;
esac

out=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$out/orfs"
work=$(cd "$out/orfs" && pwd)

# TOOLS
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
for tool in make yosys openroad klayout jq; do
    command -v "$tool" >/dev/null || fail "$tool not found"
done
[ -f "$root/rtl/$design.sv" ] || fail "run from the project root"

# RUN-TIME COPIES
# Synthesis reads a copy of the RTL in the work folder. Yosys keeps the source
# path, relative to the work folder, in attributes that steer its mapping, so
# the RTL read in place gives a netlist that depends on where the run lies.
cp "$root/rtl/$design.sv" "$work/$design.sv"

# Tracks on Metal1 to Metal5 follow the cell grid (0.48 um sites, 0.42 um
# pin rows), and global routing keeps 30 % of every layer in reserve.
platform="$FLOW_HOME/platforms/ihp-sg13g2"
sed -E '/^make_tracks Metal[1-5] /{s/-x_pitch [0-9.]+/-x_pitch 0.48/;s/-y_pitch [0-9.]+/-y_pitch 0.42/}' \
    "$platform/make_tracks.tcl" >"$work/make_tracks.tcl"
sed -E 's/^(set_global_routing_layer_adjustment .*) [0-9.]+$/\1 0.3/' \
    "$platform/fastroute.tcl" >"$work/fastroute.tcl"
[ "$(grep -c 'x_pitch 0.48 .*y_pitch 0.42' "$work/make_tracks.tcl")" -eq 5 ] || fail "track script not as expected"
grep -q 'adjustment .* 0.3$' "$work/fastroute.tcl" || fail "global route script not as expected"

# FLOW
# Yosys's abc keeps scratch files under TMPDIR, which is pinned to /tmp
# whatever the caller sets.
cd "$work"
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$source_dir/$config" \
    WORK_HOME="$work" NUM_CORES=2 finish generate_abstract >"$work/flow.log" 2>&1 ||
    fail "flow stopped, see $work/flow.log"

results="$work/results/ihp-sg13g2/$design/base"
logs="$work/logs/ihp-sg13g2/$design/base"

# TIMING
BLOCK_RESULTS="$results" BLOCK_SDC="$source_dir/$sdc" \
    openroad -no_init -no_splash -exit "$source_dir/timing.tcl" >"$work/timing.log" 2>&1 ||
    fail "timing failed, see $work/timing.log"
setup=$(sed -nE 's/^setup_slack_ns = (-?[0-9]+\.[0-9]+)$/\1/p' "$work/timing.log")
hold=$(sed -nE 's/^hold_slack_ns = (-?[0-9]+\.[0-9]+)$/\1/p' "$work/timing.log")
[ -n "$setup" ] && [ -n "$hold" ] || fail "no slack in $work/timing.log"

# ROUTE VIOLATIONS
violations=$(jq -e '."detailedroute__route__drc_errors"' "$logs/5_2_route.json") ||
    fail "no violation count in $logs/5_2_route.json"
[[ "$violations" =~ ^[0-9]+$ ]] || fail "violation count '$violations' unreadable"
drc_report="$work/reports/ihp-sg13g2/$design/base/5_route_drc.rpt"
[ -f "$drc_report" ] || fail "no $drc_report"
listed=$(grep -c '^violation type' "$drc_report" || true)
[ "$listed" -eq "$violations" ] || fail "$drc_report lists $listed violations, the metrics $violations"

# ABSTRACT
# The LEF is read back against the kit's technology LEF, and its pins must be
# the routed netlist's ports and the two supplies.
lef="$results/$design.lef"
gds="$results/6_final.gds"
[ -s "$lef" ] || fail "no abstract $lef"
[ -s "$gds" ] || fail "no $gds"
# A bus port is one pin for each bit (ch[0], ch[1]).
ports=$(sed -nE 's/^ (input|output|inout) (\[([0-9]+):([0-9]+)\] )?([A-Za-z_][A-Za-z0-9_]*);$/\5 \3 \4/p' "$results/6_final.v" |
    while read -r name first last; do
        if [ -z "$first" ]; then
            echo "$name"
        else
            for bit in $(seq "$(( first < last ? first : last ))" "$(( first < last ? last : first ))"); do
                echo "$name[$bit]"
            done
        fi
    done | tr '\n' ' ')
[ -n "$ports" ] || fail "no ports in $results/6_final.v"
BLOCK_NAME="$design" BLOCK_LEF="$lef" BLOCK_PORTS="$ports" \
    openroad -no_init -no_splash -exit "$source_dir/abstract.tcl" >"$work/abstract.log" 2>&1 ||
    fail "abstract unreadable, see $work/abstract.log"
area=$(sed -nE 's/^block_area_um2 = ([0-9]+\.[0-9]+)$/\1/p' "$work/abstract.log")
[ -n "$area" ] || fail "no block area in $work/abstract.log"
cp "$lef" "$out/$design.lef"
cp "$gds" "$out/$design.gds"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "block_area_um2 = $area"
