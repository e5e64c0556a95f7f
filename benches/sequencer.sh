#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
rtl="$root/rtl"
cd "$SIGNOFF_DIR"

# a tool's log goes to stderr when it fails
run_logged() {
    local log=$1
    shift
    if ! "$@" > "$log" 2>&1; then
        cat "$log" >&2
        echo "sequencer: $* failed" >&2
        return 1
    fi
}

# self-checking bench in Verilator
run_logged verilator.log verilator --binary --timing -j 2 --top-module sequencer_tb -Mdir verilator \
    "$rtl/sequencer.sv" "$rtl/stage_model.sv" "$rtl/sequencer_check.sv" "$rtl/sequencer_tb.sv"
run_logged bench.log ./verilator/Vsequencer_tb
grep -v '^- ' bench.log
grep -Eq '^failures = [0-9]+$' bench.log

# reset test in Icarus
run_logged iverilog.log iverilog -g2012 -o reset.vvp -s sequencer_reset_tb \
    "$rtl/sequencer.sv" "$rtl/sequencer_reset_tb.sv"
run_logged reset.log vvp -n reset.vvp
grep -v '\$finish called' reset.log
grep -Eq '^reset_unknowns = [0-9]+$' reset.log
