#!/usr/bin/env bash
# Builds and runs the reset test of the logic in Icarus; exits non-zero if it can't run.
set -euo pipefail
cd "$(dirname "$0")/../.."
out=${SIGNOFF_DIR:-build/reset}
mkdir -p "$out"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "reset test: $tool is missing"; exit 1; }
done

iverilog -g2012 -Wall -Wno-timescale -s tb_reset -o "$out/tb_reset.vvp" \
    tests/reset/tb_reset.sv rtl/jewelo_divider.sv rtl/jewelo_lock.sv rtl/jewelo_logic.sv
vvp -n "$out/tb_reset.vvp" | tee "$out/reset.log"

# a run that stopped early has not printed both figures
for figure in unknown_bits checked_bits; do
  grep -q -E "^$figure = [0-9]+$" "$out/reset.log" || { echo "reset test: no $figure in the output"; exit 1; }
done
