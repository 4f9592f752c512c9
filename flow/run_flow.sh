#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_flow.sh   nwr_regs through the stock OpenROAD flow
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-${1:-$root/build/flow}}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
pdk_root=${PDK_ROOT:-/opt/pdk}
platform_dir=$flow_home/platforms/ihp-sg13g2
drc_script=$pdk_root/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

if [ -z "${NUM_CORES:-}" ]; then
  NUM_CORES=$(nproc)
  [ "$NUM_CORES" -gt 3 ] && NUM_CORES=3
fi

mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"
start=$(date +%s)

fail() {
  echo "error: $*"
  exit 1
}

figure() {
  local name=$1 log=$2 value
  value=$(sed -n "s/^$name = \(-\?[0-9][0-9.]*\)\$/\1/p" "$log" | tail -1)
  [ -n "$value" ] || fail "$log has no $name"
  echo "$value"
}

# ---------------------------------------------------------------------------
# Flow, always from scratch
# ---------------------------------------------------------------------------

rm -rf objects logs reports results drc route_drc.rpt
if ! make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" NUM_CORES="$NUM_CORES" finish > flow.log 2>&1; then
  tail -30 flow.log
  fail "the flow stopped, see $work/flow.log"
fi

results=$work/results/ihp-sg13g2/nwr_regs/base
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "the flow left no $file"
done

# ---------------------------------------------------------------------------
# Timing, routing faults and size from the routed database
# ---------------------------------------------------------------------------

if ! NWR_RESULTS=$results NWR_PLATFORM_DIR=$platform_dir \
     NWR_SDC=$root/flow/constraint.sdc NWR_DRC_REPORT=$work/route_drc.rpt \
     openroad -no_init -exit "$root/flow/flow_figures.tcl" > figures.log 2>&1; then
  tail -30 figures.log
  fail "the timing and routing checks stopped, see $work/figures.log"
fi

slack_slow=$(figure slack_slow_ns figures.log)
slack_fast=$(figure slack_fast_ns figures.log)
route_faults=$(python3 "$root/flow/count_faults.py" drt "$work/route_drc.rpt")

# ---------------------------------------------------------------------------
# Kit DRC on the final GDS
# ---------------------------------------------------------------------------

# Density is left out, because its rules apply to the filled chip and not to
# a block
if ! python3 "$drc_script" --path="$results/6_final.gds" --topcell=nwr_regs \
     --run_dir="$work/drc" --mp=1 --no_density > drc.log 2>&1; then
  tail -30 drc.log
  fail "the kit's DRC stopped, see $work/drc.log"
fi

mapfile -t reports < <(find "$work/drc" -name '*.lyrdb')
[ "${#reports[@]}" -gt 0 ] || fail "the kit's DRC wrote no report"
drc_errors=$(python3 "$root/flow/count_faults.py" lyrdb "${reports[@]}")

# ---------------------------------------------------------------------------
# Routed netlist in Icarus
# ---------------------------------------------------------------------------

# The kit's cell models carry timing checks that Icarus only warns about, so
# the netlist runs with zero delays.
cell_models=$pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for bench in port reset; do
  if ! iverilog -g2012 -DGATE_LEVEL -I "$root/tests/logic" -s "tb_nwr_$bench" -o "gate_$bench.vvp" \
       "$results/6_final.v" "$cell_models/sg13g2_stdcell.v" "$cell_models/sg13g2_udp.v" \
       "$root/tests/logic/tb_nwr_$bench.sv" > "gate_$bench.compile.log" 2>&1; then
    grep -v 'sorry: ifnone' "gate_$bench.compile.log" | tail -20
    fail "the routed netlist does not compile with tb_nwr_$bench"
  fi
  vvp -n "gate_$bench.vvp" > "gate_$bench.log" 2>&1 || fail "tb_nwr_$bench stopped on the routed netlist"
done
gate_failures=$(figure failures gate_port.log)
gate_unknown=$(figure unknown_outputs gate_reset.log)

# ---------------------------------------------------------------------------
# Picture
# ---------------------------------------------------------------------------

klayout -zz -r "$root/flow/plot_block.py" -rd gds="$results/6_final.gds" \
  -rd lyp="$platform_dir/sg13g2.lyp" -rd out="$work/nwr_regs_layout.png" > plot.log 2>&1 \
  || fail "no picture, see $work/plot.log"

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

grep -E '^(setup|hold)_slack_|^electrical_violations =|^cells =|^cell_area_um2 =|^die_area_um2 =' figures.log
echo "route_drc_violations = $route_faults"
echo "klayout_drc_errors = $drc_errors"
echo "gate_failures = $gate_failures"
echo "gate_unknown_outputs = $gate_unknown"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
echo "violations = $((route_faults + drc_errors))"
echo "picture_kb = $(( $(stat -c %s "$work/nwr_regs_layout.png") / 1024 ))"
echo "flow_wall_s = $(( $(date +%s) - start ))"
