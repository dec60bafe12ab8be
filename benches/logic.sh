#!/usr/bin/env bash
# Logic bench: the self-checking testbench around the model, and the reset test
set -u

root=$(pwd)
run_dir=$(cd "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}" && pwd) || exit 1
params=$root/tests/cases/buttrack_typical.params
status=0

# Build and run one top module; its log is TOP.log in the run folder
simulate() {
    local top=$1
    shift
    if ! iverilog -g2012 -Wall -s "$top" -o "$run_dir/$top.vvp" "$@" > "$run_dir/$top.build.log" 2>&1; then
        cat "$run_dir/$top.build.log" >&2
        echo "error: $top does not build" >&2
        return 1
    fi
    if grep -q . "$run_dir/$top.build.log"; then
        cat "$run_dir/$top.build.log" >&2
    fi
    # vvp runs from the run folder, so that nothing lands in the project
    if ! (cd "$run_dir" && timeout 1800 vvp -n "$top.vvp" "+buttrack_params=$params") > "$run_dir/$top.log" 2>&1; then
        tail -n 20 "$run_dir/$top.log" >&2
        echo "error: $top did not run to its end" >&2
        return 1
    fi
}

# Print a figure from a log, or fail if the line is missing
figure() {
    local name=$1 log=$2 line
    line=$(grep -E "^$name = [0-9]+$" "$log" | tail -n 1)
    if [ -z "$line" ]; then
        echo "error: no $name line in $(basename "$log")" >&2
        return 1
    fi
    echo "$line"
}

simulate trim_sar_tb rtl/trim_sar.sv rtl/buttrack_model.sv tests/logic/trim_sar_tb.sv || status=1
simulate trim_sar_reset rtl/trim_sar.sv tests/logic/trim_sar_reset.sv || status=1

if [ -f "$run_dir/trim_sar_tb.log" ]; then
    grep -E "^(FAIL|case) " "$run_dir/trim_sar_tb.log"
    figure failures "$run_dir/trim_sar_tb.log" || status=1
fi
if [ -f "$run_dir/trim_sar_reset.log" ]; then
    grep -E "^(UNKNOWN|ERROR)" "$run_dir/trim_sar_reset.log"
    figure unknown_outputs "$run_dir/trim_sar_reset.log" || status=1
fi

exit $status
