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
