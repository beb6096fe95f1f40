#!/bin/bash
# Compile and run one SystemVerilog testbench with Icarus: rtl_bench.sh TOP FILES...
set -euo pipefail

top=$1
shift
out=${SIGNOFF_DIR:-build/rtl/$top}
mkdir -p "$out"

iverilog -g2012 -s "$top" -o "$out/$top.vvp" "$@"
vvp -n "$out/$top.vvp" | tee "$out/$top.log"

# A bench that stopped early has printed no figures
grep -Eq '^[a-z_]+ = -?[0-9]+$' "$out/$top.log"
