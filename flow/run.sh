#!/usr/bin/env bash
# idac_digital through the stock OpenROAD flow

set -euo pipefail

project_root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$project_root/build/flow
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
: "${NUM_CORES:=2}"
export PDK_ROOT

# Check the tools
for tool in yosys openroad make jq awk; do
    command -v "$tool" > /dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
[[ -f $FLOW_HOME/Makefile ]] || { echo "flow: no OpenROAD flow at $FLOW_HOME" >&2; exit 1; }

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run synthesis to the final report
echo "flow: synthesis to final report in $work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$project_root/flow/config.mk" \
        PROJECT_ROOT="$project_root" \
        WORK_HOME="$work" \
        NUM_CORES="$NUM_CORES" \
        finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the flow stopped, see $work/flow.log" >&2
    exit 1
fi
echo "flow: done in $(( $(date +%s) - start )) s"

logs=$work/logs/ihp-sg13g2/idac_digital/base
reports=$work/reports/ihp-sg13g2/idac_digital/base
route_metrics=$logs/5_2_route.json
final_metrics=$logs/6_report.json
route_report=$reports/5_route_drc.rpt
final_report=$reports/6_finish.rpt

# Check that every report is there
for file in "$route_metrics" "$final_metrics" "$route_report" "$final_report"; do
    [[ -f $file ]] || { echo "flow: missing report $file" >&2; exit 1; }
done

# Read one number from a metrics file
metric() {
    jq -e --arg key "$2" '.[$key] | numbers' "$1" 2> /dev/null || { echo "flow: no $2 in $1" >&2; exit 1; }
}

# Take the least slack of one report_checks section, with its corners
# Every path group prints its own worst path, and each path names its corner.
section_slack() {
    awk -v title="finish report_checks -path_delay $1" '
        $0 == title { inside = 1; next }
        inside && /^finish report_/ { inside = 0 }
        inside && /^Corner: / { corners[$2] = 1 }
        inside && / slack \((MET|VIOLATED)\)$/ { if (!found || $1 < least) least = $1; found = 1 }
        END {
            if (!found) exit 1
            list = ""
            for (corner in corners) list = list " " corner
            printf "%s%s\n", least, list
        }' "$final_report"
}

# Count the routing violations
violations=$(metric "$route_metrics" detailedroute__route__drc_errors)
listed=$(grep -c '^violation type' "$route_report" || true)
[[ $violations -eq $listed ]] || { echo "flow: $violations violations in the metrics, $listed in $route_report" >&2; exit 1; }

# Read the worst slacks over both corners
setup=$(metric "$final_metrics" finish__timing__setup__ws)
hold=$(metric "$final_metrics" finish__timing__hold__ws)
read -r setup_path setup_corners < <(section_slack max) || { echo "flow: no setup paths in $final_report" >&2; exit 1; }
read -r hold_path hold_corners < <(section_slack min) || { echo "flow: no hold paths in $final_report" >&2; exit 1; }
[[ -n ${setup_path:-} && -n ${hold_path:-} ]] || { echo "flow: unreadable paths in $final_report" >&2; exit 1; }
echo "flow: worst setup path $setup_path ns at corner $setup_corners, worst hold path $hold_path ns at corner $hold_corners"

# Check that the metrics match the paths to the report's two decimals
for pair in "$setup $setup_path" "$hold $hold_path"; do
    read -r value path <<< "$pair"
    awk -v value="$value" -v path="$path" 'BEGIN { exit !(value - path < 0.006 && path - value < 0.006) }' \
        || { echo "flow: metric $value disagrees with report $path" >&2; exit 1; }
done

# Report the design rule checks of the final netlist
for check in max_slew max_cap max_fanout; do
    count=$(metric "$final_metrics" "finish__timing__drv__$check")
    echo "flow: $count $check violations"
done

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
