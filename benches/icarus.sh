#!/usr/bin/env bash
set -euo pipefail

bench=$1
folder=${SIGNOFF_DIR:-build/icarus}
name=$(basename "$bench" .sv)
mkdir -p "$folder"

command -v iverilog >/dev/null || { echo "iverilog is not installed" >&2; exit 1; }
iverilog -g2012 -Wall -o "$folder/$name.vvp" "$bench" logic/vga_testctl.sv

# vvp exits 0 after most run-time errors, so its log is searched for them too.
vvp -n "$folder/$name.vvp" | tee "$folder/$name.log"
if grep -Eiq '^(error|.*: error:|fatal|.*\$fatal|vvp error)' "$folder/$name.log"; then
    echo "$name: the simulator reported an error" >&2
    exit 1
fi
