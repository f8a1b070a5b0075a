#!/usr/bin/env bash
# Compiles a testbench of the sequencer into $SIGNOFF_DIR and simulates it there: icarus_bench.sh TOP FILE...
set -euo pipefail
top=$1
shift
iverilog -g2012 -Wall -s "$top" -o "$SIGNOFF_DIR/$top.vvp" "$@" rtl/lulvga_sequencer.sv
cd "$SIGNOFF_DIR"
vvp -n "$top.vvp"
