#!/usr/bin/env bash
# vref_tac through the stock ORFS flow, then the routed design's timing at both corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
cores=${NUM_CORES:-2}

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit folder}"
for tool in make yosys openroad; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done

# Make runs in the work folder, so that the files which the flow's scripts
# leave in their current folder never land in FLOW_HOME. The target is the
# final report, which holds the routed and extracted design; the GDS merge
# after it is left out.
rm -rf "$work/orfs"
mkdir -p "$work/orfs"
cd "$work/orfs"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" TAC_ROOT="$root" \
    WORK_HOME="$work/orfs" NUM_CORES="$cores" \
    YOSYS_EXE="$(command -v yosys)" OPENROAD_EXE="$(command -v openroad)" \
    "$work/orfs/logs/ihp-sg13g2/vref_tac/base/6_report.log" > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "flow: ORFS stopped, log in $work/flow.log" >&2
  exit 1
fi

# timing of the routed design, read back with its extracted parasitics
results="$work/orfs/results/ihp-sg13g2/vref_tac/base"
liberty="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
cat > "$work/sta.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow $liberty/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $liberty/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $root/flow/vref_tac.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
foreach corner {slow fast} {
  report_checks -corner \$corner -path_delay max -format full_clock_expanded
  report_checks -corner \$corner -path_delay min -format full_clock_expanded
  puts "slack setup \$corner [format %.4f [worst_slack -corner \$corner -max]]"
  puts "slack hold \$corner [format %.4f [worst_slack -corner \$corner -min]]"
}
report_check_types -violators
TCL
openroad -exit -no_init -threads "$cores" "$work/sta.tcl" > "$work/sta.log" 2>&1 \
  || { tail -30 "$work/sta.log" >&2; echo "flow: STA stopped, log in $work/sta.log" >&2; exit 1; }
grep '^slack ' "$work/sta.log"
