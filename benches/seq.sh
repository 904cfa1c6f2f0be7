#!/usr/bin/env bash
# RTL bench of the wake-up sequencer in Icarus, run from the project root
set -euo pipefail

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  out=$SIGNOFF_DIR
  mkdir -p "$out"
else
  out=$(mktemp -d)
  trap 'rm -rf "$out"' EXIT
fi

fail() {
  echo "seq.sh: $1" >&2
  [[ -f "${2:-}" ]] && tail -n 20 "$2" >&2
  exit 1
}

[[ -f rtl/gazelle5_seq.sv ]] || fail "run it from the project root"

# Build
iverilog -g2012 -Wall -o "$out/gazelle5_seq_tb.vvp" rtl/gazelle5_seq.sv rtl/gazelle5_seq_tb.sv \
  >"$out/iverilog.log" 2>&1 || fail "iverilog failed" "$out/iverilog.log"

# Run
vvp -n "$out/gazelle5_seq_tb.vvp" >"$out/vvp.log" 2>&1 || fail "vvp failed" "$out/vvp.log"

# Figures
# Every other line stays in the log, because the caller reads any "name = number" line as a figure.
status=0
for name in failures unknown_outputs; do
  lines=$(grep -cE "^$name = [0-9]+\$" "$out/vvp.log" || true)
  if [[ "$lines" -ne 1 ]]; then
    echo "seq.sh: expected one '$name = N' line, found $lines" >&2
    status=1
  else
    grep -E "^$name = [0-9]+\$" "$out/vvp.log"
  fi
done
[[ $status -eq 0 ]] || fail "figures missing" "$out/vvp.log"
