#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_logic.sh   logic testbenches in Icarus
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-${1:-$root/build/logic}}
rtl=$root/rtl/nwr_regs.sv
model=$root/model/nwr_model.sv
tests=$root/tests/logic

mkdir -p "$work"
cd "$work"

for file in "$rtl" "$model"; do
  if [ ! -f "$file" ]; then
    echo "error: $file is missing"
    exit 1
  fi
done

# ---------------------------------------------------------------------------
# Compile
# ---------------------------------------------------------------------------

compile() {
  local bench=$1
  shift
  if ! iverilog -g2012 -I "$tests" -s "tb_nwr_$bench" -o "$bench.vvp" "$@" \
       "$tests/tb_nwr_$bench.sv" > "$bench.compile.log" 2>&1; then
    cat "$bench.compile.log"
    echo "error: tb_nwr_$bench does not compile"
    exit 1
  fi
}

compile regs  "$rtl" "$model"
compile port  "$rtl"
compile reset "$rtl"

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

# A bench that stops early prints no total, and that is an error too.
figure() {
  local name=$1 log=$2 value
  value=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log" | tail -1)
  if [ -z "$value" ]; then
    echo "error: $log has no $name" >&2
    exit 1
  fi
  echo "$value"
}

simulate() {
  local bench=$1
  if ! vvp -n "$bench.vvp" > "$bench.log" 2>&1; then
    tail -20 "$bench.log"
    echo "error: tb_nwr_$bench stopped"
    exit 1
  fi
  echo "tb_nwr_$bench:"
  grep -E '^(checked|FAIL|outputs|count pulse)' "$bench.log" | head -40 | sed 's/^/  /' || true
}

simulate regs
simulate port
simulate reset

photons=$(figure photons regs.log)
pulses=$(figure count_pulses regs.log)
regs_checks=$(figure checks regs.log)
regs_failures=$(figure failures regs.log)
port_checks=$(figure checks port.log)
port_failures=$(figure failures port.log)
unknown=$(figure unknown_outputs reset.log)

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

echo "model_photons = $photons"
echo "model_count_pulses = $pulses"
echo "checks = $((regs_checks + port_checks))"
echo "failures = $((regs_failures + port_failures))"
echo "unknown_outputs = $unknown"
