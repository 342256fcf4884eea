#!/usr/bin/env bash
# Sequencer bench and reset test in Icarus; prints failures and reset_unknowns
set -uo pipefail
cd "$(dirname "$0")/.."

out="${SIGNOFF_DIR:-build/seq}"
mkdir -p "$out" || exit 1
status=0

# compile, run, and take the figure from the end of the log
run_test() {
    local top=$1 figure=$2
    shift 2
    if ! iverilog -g2012 -Wall -I model -s "$top" -o "$out/$top.vvp" "$@"; then
        echo "run_seq: $top did not compile" >&2
        status=1
        return
    fi
    if ! vvp -n "$out/$top.vvp" >"$out/$top.log"; then
        echo "run_seq: $top stopped with an error, see $out/$top.log" >&2
        status=1
        return
    fi

    # A log without its figure exactly once is a run that did not finish.
    grep -Ev "^$figure = |\\\$finish called" "$out/$top.log"
    local count
    count=$(grep -Ec "^$figure = [0-9]+\$" "$out/$top.log")
    if [ "$count" -ne 1 ]; then
        echo "run_seq: $top printed $figure $count times" >&2
        status=1
        return
    fi
    grep -E "^$figure = [0-9]+\$" "$out/$top.log"
}

run_test seq_tb failures rtl/seq.sv model/pulda.sv tb/seq_tb.sv
run_test seq_reset_tb reset_unknowns rtl/seq.sv tb/seq_reset_tb.sv
exit $status
