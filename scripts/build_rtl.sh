#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/rtl"
mkdir -p "$out"

# Icarus images for d_cosim, one per top module
for top in integrator; do
    iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" "$root/rtl/$top.sv"
    echo "built $out/$top.vvp" >&2
done

# Whole logic, to catch elaboration errors of every module
iverilog -g2012 -Wall -s pll_logic -o "$out/pll_logic.vvp" "$root"/rtl/*.sv
echo "built $out/pll_logic.vvp" >&2

# The stock OpenROAD flow reads with yosys's own front end, not slang
for file in "$root"/rtl/*.sv; do
    yosys -q -p "read_verilog -sv $file" >"$out/read_verilog.log" 2>&1 || {
        cat "$out/read_verilog.log" >&2
        echo "read_verilog -sv refuses $file" >&2
        exit 1
    }
done
echo "read_verilog -sv reads every file of rtl/" >&2
