#!/usr/bin/env bash
# idac_digital Icarus runs

set -uo pipefail

mode=${1:-}
: "${PDK_ROOT:=/opt/pdk}"
build=${LOGIC_BUILD:-build/logic}
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
netlist=$build/idac_digital_syn.v
cell_models=("$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v")

fail() {
    echo "$mode: $*" >&2
    exit 1
}

# Compile one testbench, keeping only real errors
# The kit's cell models make Icarus print a "sorry" for every ifnone edge
# path, which is harmless here.
compile() {
    local name=$1 top=$2
    shift 2
    local log=$build/$name.iverilog.log
    iverilog -g2012 -s "$top" -o "$build/$name.vvp" "$@" > "$log" 2>&1 || { cat "$log" >&2; fail "$name does not compile"; }
    if grep -v -e 'sorry: ifnone with an edge-sensitive path' -e 'sorry: constant selects in always_\* processes' "$log" | grep -q .; then
        cat "$log" >&2
        fail "$name compiles with messages"
    fi
}

# Run one compiled testbench and keep its result line
simulate() {
    local name=$1
    local log=$build/$name.log
    vvp -n "$build/$name.vvp" > "$log" 2>&1 || { cat "$log" >&2; fail "$name stopped"; }
    sed -n '/^result: /!p' "$log" | sed "s/^/$name: /"
    result=$(grep '^result: ' "$log" | tail -n 1)
    [[ -n $result ]] || fail "$name printed no result"
}

# Check the inputs
for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
[[ -f $netlist ]] || fail "no netlist at $netlist"
for model in "${cell_models[@]}"; do
    [[ -f $model ]] || fail "no cell model at $model"
done
mkdir -p "$build"

case $mode in
    bench)
        total_errors=0
        total_checks=0
        for view in rtl netlist; do
            if [[ $view == rtl ]]; then
                sources=(logic/idac_digital.sv)
            else
                sources=("$netlist" "${cell_models[@]}")
            fi
            echo "bench: $view against the model"
            compile "bench_$view" idac_digital_tb logic/idac_digital_tb.sv logic/idac_digital_model.sv "${sources[@]}"
            simulate "bench_$view"
            read -r errors checks < <(echo "$result" | sed -n 's/^result: errors \([0-9][0-9]*\) checks \([0-9][0-9]*\)$/\1 \2/p')
            [[ -n ${checks:-} ]] || fail "unreadable result line: $result"
            [[ $checks -gt 0 ]] || fail "$view compared no cycle"
            echo "bench: $view has $errors errors in $checks cycles"
            total_errors=$((total_errors + errors))
            total_checks=$((total_checks + checks))
        done
        # Exit 0 whenever the figures are printed, so that a mismatch reads as
        # a failed row and not as a bench that could not run
        echo "errors = $total_errors"
        echo "checks = $total_checks"
        ;;
    reset)
        echo "reset: netlist with the kit's cell models"
        compile reset_netlist reset_tb logic/reset_tb.sv "$netlist" "${cell_models[@]}"
        simulate reset_netlist
        read -r unknown samples < <(echo "$result" | sed -n 's/^result: unknown \([0-9][0-9]*\) samples \([0-9][0-9]*\)$/\1 \2/p')
        [[ -n ${samples:-} ]] || fail "unreadable result line: $result"
        [[ $samples -gt 0 ]] || fail "no output was sampled"
        echo "unknown_outputs = $unknown"
        ;;
    *)
        fail "usage: logic/run_icarus.sh bench|reset"
        ;;
esac
