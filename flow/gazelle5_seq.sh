#!/usr/bin/env bash
# Sequencer through the kit's stock OpenROAD flow, from the project root:
#   bash flow/gazelle5_seq.sh [build folder]
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
cores=${FLOW_CORES:-3}

fail() {
  echo "gazelle5_seq.sh: $1" >&2
  # A log line that reads "name = number" would pass for a figure.
  [[ -f "${2:-}" ]] && tail -n 30 "$2" | sed -E 's/^([^=]*[^ =]) = /\1: /' >&2
  exit 1
}

# Tools
[[ -f "${FLOW_HOME:-}/Makefile" ]] || fail "FLOW_HOME does not hold the ORFS flow"
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
(( cores >= 1 && cores <= 3 )) || fail "FLOW_CORES must be 1 to 3"

# Yosys's abc hangs with a long TMPDIR or a dumb terminal.
export TMPDIR=/tmp TERM=${TERM:-xterm}
[[ "$TERM" == dumb ]] && export TERM=xterm

flow() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" "$@"
}

# Clean start
cd "$work"
rm -rf logs objects reports results sta flow.log drc.log sta.log cdl.log gazelle5_seq_logic.sp
results="$work/results/ihp-sg13g2/gazelle5_seq/base"

# RTL to GDS
# We stop at DRC, because the flow's make lvs fails as installed.
flow finish >flow.log 2>&1 || fail "flow failed" flow.log

# DRC
# KLayout runs the flow's deck on one thread, which make drc does not set. We turn
# off the deck's global density rules (each metal, Activ and GatPoly over the whole
# layout and in 800 um windows): they hold for a chip after its fill, and a 96 um
# block with no fill of its own misses them all.
flow KLAYOUT_CMD="klayout -rd threads=1 -rd densityRules=false" drc >drc.log 2>&1 ||
  fail "DRC failed" drc.log

# Corners
mkdir -p sta
SEQ_RESULTS="$results" SEQ_STA="$work/sta" \
  SEQ_SDC="$root/flow/gazelle5_seq.sdc" SEQ_PLATFORM="$FLOW_HOME/platforms/ihp-sg13g2" \
  openroad -no_init -no_splash -threads "$cores" -exit "$root/flow/gazelle5_seq_sta.tcl" \
  >sta.log 2>&1 || fail "corner timing failed" sta.log

# Netlist for ngspice
# We replace the escaped brackets and dollar signs of the flow's names with
# underscores, to keep the names plain for ngspice, and fix the port order, which
# the CDL sorts by name, in a wrapper.
flow "$results/6_final.cdl" >cdl.log 2>&1 || fail "CDL netlist failed" cdl.log
ports=$(awk '/^\.SUBCKT gazelle5_seq /{ $1 = $2 = ""; print }' "$results/6_final.cdl")
[[ -n "$ports" ]] || fail "no gazelle5_seq subcircuit in the CDL netlist"
{
  echo "* gazelle5_seq_logic: the routed sequencer from $results/6_final.odb"
  echo
  echo ".subckt gazelle5_seq_logic ref pd fast ready vdd vss"
  echo "Xrouted $(tr 'A-Z' 'a-z' <<<"$ports") gazelle5_seq_routed"
  echo ".ends gazelle5_seq_logic"
  echo
  sed -e 's/\\\[/_/g; s/\\\]/_/g; s/\$/_/g' \
    -e 's/^\.SUBCKT gazelle5_seq /.SUBCKT gazelle5_seq_routed /; s/^\.ENDS gazelle5_seq$/.ENDS gazelle5_seq_routed/' \
    "$results/6_final.cdl"
} >gazelle5_seq_logic.sp
