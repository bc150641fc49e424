#!/usr/bin/env bash
# Runs the cocotb logic bench in Icarus; prints failures and windows, exits non-zero if it can't run.
set -euo pipefail
cd "$(dirname "$0")/../.."
root=$(pwd)
out=${SIGNOFF_DIR:-$root/build/cocotb}

for tool in iverilog vvp python3; do
  command -v "$tool" >/dev/null || { echo "logic bench: $tool is missing"; exit 1; }
done
# Under Icarus 12 the logic did not see the bench's immediate writes to its inputs.
major=$(iverilog -V 2>/dev/null | sed -n 's/^Icarus Verilog version \([0-9]*\)\..*/\1/p' | head -n 1)
[ "${major:-0}" -ge 13 ] || { echo "logic bench: needs Icarus Verilog 13 or later, PATH gives '${major:-none}'"; exit 1; }
python3 -c "import cocotb_tools.runner, numpy" || { echo "logic bench: cocotb or numpy is missing (pip install -r requirements.txt)"; exit 1; }

# Bytecode would otherwise land in model/ and tests/cocotb/.
export PYTHONDONTWRITEBYTECODE=1
python3 tests/cocotb/run_bench.py "$out"
