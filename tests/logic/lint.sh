#!/usr/bin/env bash
# fails on any Verilator or Yosys warning in the logic
set -euo pipefail
cd "$(dirname "$0")/../.."
source=${1:-rtl/pll_ctrl.sv}

verilator --lint-only -Wall "$source"
echo "verilator: clean"

# ABC's own notes are not Yosys warnings; -e turns every Yosys warning into an error
log=$(mktemp)
trap 'rm -f "$log"' EXIT
if ! yosys -e '.*' -p "read_slang $source; synth -top pll_ctrl" > "$log" 2>&1; then
    grep -i -E "warning|error" "$log" | grep -v '^ABC:' >&2 || tail -n 20 "$log" >&2
    exit 1
fi
if ! grep -q "Build succeeded: 0 errors, 0 warnings" "$log"; then
    grep -i -E "warning|error" "$log" >&2 || true
    echo "yosys: slang reported warnings" >&2
    exit 1
fi
echo "yosys: clean"
