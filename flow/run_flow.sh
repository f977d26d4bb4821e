#!/usr/bin/env bash
# Calibration logic through the stock flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow/work
stdcell_lib=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
design_path=ihp-sg13g2/calsar/base
reports=$work/reports/$design_path
logs=$work/logs/$design_path
results=$work/results/$design_path

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check tools and kits
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"
[ -n "${PDK_ROOT:-}" ] && [ -d "$stdcell_lib" ] || fail "no standard cell Liberty under PDK_ROOT"
for tool in make yosys openroad sta klayout; do
    command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

start=$(date +%s)
rm -rf "$work"
mkdir -p "$work"

# Keep the tools' settings and runtime files out of HOME
export HOME=$work/home
export XDG_RUNTIME_DIR=$work/runtime
mkdir -p "$HOME" "$XDG_RUNTIME_DIR"
chmod 700 "$XDG_RUNTIME_DIR"

# Run the stock flow, printing each step as it starts. Flags of a calling
# make are dropped, because they would reach the flow's own Makefile.
unset MAKEFLAGS MFLAGS MAKEOVERRIDES
echo "flow: stock flow from synthesis to the final report, log in build/flow/work/make.log"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/calsar/config.mk" FLOW_HOME="$FLOW_HOME" \
        WORK_HOME="$work" NUM_CORES=2 finish 2>&1 \
        | tee "$work/make.log" \
        | sed -u -n -e 's|^Running \(.*\)\.tcl, stage \(.*\)|flow: \2 (\1)|p' \
            -e 's|^.*/synth\.sh .*/\(synth[a-z_]*\)\.tcl .*|flow: yosys \1|p' -e '/ERROR/p'; then
    tail -n 20 "$work/make.log" >&2
    fail "stock flow failed"
fi
for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# Count routing violations after detailed routing
drc_report=$reports/5_route_drc.rpt
route_log=$logs/5_2_route.log
[ -f "$drc_report" ] || fail "missing $drc_report"
[ -f "$reports/drt_antennas.log" ] || fail "missing $reports/drt_antennas.log"
drc_count=$(grep -c '^ *violation type' "$drc_report" || true)
drc_logged=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\..*/\1/p' "$route_log" | tail -n 1)
antenna_count=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations\..*/\1/p' "$route_log" | tail -n 1)
[ -n "$drc_logged" ] || fail "no violation count in $route_log"
[ -n "$antenna_count" ] || fail "no antenna check in $route_log"
[ "$drc_count" -eq "$drc_logged" ] \
    || fail "$drc_report lists $drc_count violations, the router logged $drc_logged"
echo "flow: detailed routing leaves $drc_count DRC violations and $antenna_count antenna nets"

# Report the layout
area_line=$(grep -h '^Design area' "$logs/6_report.log" | tail -n 1)
[ -n "$area_line" ] || fail "no design area in $logs/6_report.log"
die=$(sed -n 's/^DIEAREA ( 0 0 ) ( \([0-9]*\) \([0-9]*\) ).*/\1 \2/p' "$results/6_final.def")
[ -n "$die" ] || fail "no die area in 6_final.def"
echo "flow: die $(echo "$die" | awk '{printf "%.1f x %.1f um", $1 / 1000, $2 / 1000}'), ${area_line#Design area }"
cells=$(grep -h -E '^ +Total +[0-9]+' "$logs/6_report.log" | tail -n 1 | awk '{print $2}')
fill=$(grep -h -E '^ +Fill cell +[0-9]+' "$logs/6_report.log" | tail -n 1 | awk '{print $3}')
echo "flow: ${cells:-?} cell instances, ${fill:-0} of them fill"

# Time the routed netlist at each corner with a 5% derate
for corner in slow fast; do
    case $corner in
        slow) lib=$stdcell_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$stdcell_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    [ -f "$lib" ] || fail "missing $lib"
    cat > "$work/sta_$corner.tcl" <<EOF
read_liberty $lib
read_verilog $results/6_final.v
link_design calsar
read_sdc $root/flow/calsar/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
EOF
    echo "flow: timing at $corner ($(basename "$lib"))"
    sta -no_init -no_splash -exit "$work/sta_$corner.tcl" > "$work/sta_$corner.log" 2>&1 \
        || fail "sta failed at $corner, see $work/sta_$corner.log"
    ! grep -q -E '^(Error|Warning: .*(not found|unannotated))' "$work/sta_$corner.log" \
        || fail "sta complained at $corner, see $work/sta_$corner.log"
    setup=$(sed -n 's/^worst slack max \(-\{0,1\}[0-9.]*\)$/\1/p' "$work/sta_$corner.log")
    hold=$(sed -n 's/^worst slack min \(-\{0,1\}[0-9.]*\)$/\1/p' "$work/sta_$corner.log")
    [ -n "$setup" ] && [ -n "$hold" ] || fail "no worst slack at $corner in $work/sta_$corner.log"
    echo "flow: $corner setup slack $setup ns, hold slack $hold ns"
    echo "$corner $setup $hold" >> "$work/slack.txt"
done

echo "flow: done in $(( $(date +%s) - start )) s"

# Figures
echo "violations = $(( drc_count + antenna_count ))"
awk '
    NR == 1 || $2 < setup { setup = $2 }
    NR == 1 || $3 < hold { hold = $3 }
    END { printf "setup_slack_ns = %s\nhold_slack_ns = %s\n", setup, hold }
' "$work/slack.txt"
