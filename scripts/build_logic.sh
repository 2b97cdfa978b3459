#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$root/build/logic"
iverilog -g2012 -s column_logic -o "$root/build/logic/column_logic.vvp" \
  "$root/logic/column_logic.sv" "$root/logic/column_search.sv"
iverilog -g2012 -s column_search -o "$root/build/logic/column_search.vvp" "$root/logic/column_search.sv"
