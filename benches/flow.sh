#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow, from the project root
set -euo pipefail

fail() {
  echo "flow.sh: $1" >&2
  # A log line that reads "name = number" would pass for a figure.
  [[ -f "${2:-}" ]] && tail -n 20 "$2" | sed -E 's/^([^=]*[^ =]) = /\1: /' >&2
  exit 1
}

[[ -f flow/gazelle5_seq.sh ]] || fail "run it from the project root"
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=${work:-build/flow}

# Flow
start=$SECONDS
bash flow/gazelle5_seq.sh "$work" || fail "flow script failed"
echo "flow.sh: flow, DRC and corner timing took $((SECONDS - start)) s" >&2

results=$work/results/ihp-sg13g2/gazelle5_seq/base
reports=$work/reports/ihp-sg13g2/gazelle5_seq/base
logs=$work/logs/ihp-sg13g2/gazelle5_seq/base
number='^-?[0-9]+(\.[0-9]+)?$'

# Slack
# A corner with no timed path reports an infinite slack, which must not pass.
slack() {
  local kind=$1 worst="" corner value lines
  for corner in slow fast; do
    lines=$(grep -c "^$corner $kind " "$work/sta/slack.txt" || true)
    [[ "$lines" -eq 1 ]] || fail "expected one '$corner $kind' line in sta/slack.txt, found $lines"
    value=$(awk -v c="$corner" -v k="$kind" '$1 == c && $2 == k { print $3 }' "$work/sta/slack.txt")
    [[ "$value" =~ $number ]] || fail "$corner $kind slack '$value' is not a number"
    awk -v v="$value" 'BEGIN { exit !(v > -1000 && v < 1000) }' || fail "$corner $kind slack $value: no path timed"
    echo "flow.sh: $corner $kind slack $value ns" >&2
    if [[ -z "$worst" ]] || awk -v a="$value" -v b="$worst" 'BEGIN { exit !(a < b) }'; then
      worst=$value
    fi
  done
  echo "$worst"
}

[[ -f "$work/sta/slack.txt" ]] || fail "no corner timing in $work/sta"
[[ ! -s "$work/sta/check_setup.rpt" ]] || fail "unconstrained or unclocked paths" "$work/sta/check_setup.rpt"
setup=$(slack setup)
hold=$(slack hold)

# Routing violations
# The router's report lists each violation under a line with its type, and an
# empty report must agree with the router's own count.
[[ -f "$results/6_final.odb" && -f "$reports/5_route_drc.rpt" ]] || fail "no routed layout or router report"
routing=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json") || fail "no violation count in $logs/5_2_route.json"
[[ "$routing" =~ ^[0-9]+$ ]] || fail "router count '$routing' is not a number"
listed=$(grep -c "violation type:" "$reports/5_route_drc.rpt" || true)
[[ "$listed" -eq "$routing" ]] || fail "router counted $routing violations and listed $listed"

# DRC violations
[[ -f "$reports/6_drc.lyrdb" && -f "$reports/6_drc_count.rpt" ]] || fail "no DRC report"
drc=$(tr -d '[:space:]' < "$reports/6_drc_count.rpt")
[[ "$drc" =~ ^[0-9]+$ ]] || fail "DRC count '$drc' is not a number"
deck=$(sed -nE 's/^Number of DRC errors: ([0-9]+)$/\1/p' "$logs/6_drc.log")
[[ "$deck" == "$drc" ]] || fail "DRC deck counted '$deck' and its report holds $drc"
echo "flow.sh: $routing routing and $drc DRC violations, global density rules left to the chip" >&2

# Figures
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((routing + drc))"
