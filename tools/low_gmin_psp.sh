#!/usr/bin/env bash
# builds the kit's PSP 103 with its fixed channel conductance lowered to 1e-21 S
set -euo pipefail
out=${1:-build/lowgmin}
source=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/verilog-a/psp103
mkdir -p "$out/src"
cp "$source"/*.include "$source"/psp103.va "$out/src/"
sed -i 's/^`define GMIN 1E-15$/`define GMIN 1E-21/' "$out/src/PSP103_macrodefs.include"
grep -q '^`define GMIN 1E-21$' "$out/src/PSP103_macrodefs.include" || { echo "GMIN define not found" >&2; exit 1; }
openvaf -o "$out/psp103.osdi" "$out/src/psp103.va"
