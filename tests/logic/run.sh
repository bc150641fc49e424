#!/bin/sh
# Builds and runs the logic testbench in Icarus; exits non-zero on any failure.
set -e
cd "$(dirname "$0")/../.."
mkdir -p build/logic
iverilog -g2012 -Wall -Wno-timescale -s tb_logic -o build/logic/tb_logic.vvp \
    tests/logic/tb_logic.sv benches/cosim/jewelo_cosim.sv \
    rtl/jewelo_divider.sv rtl/jewelo_lock.sv rtl/jewelo_logic.sv
vvp -n build/logic/tb_logic.vvp
