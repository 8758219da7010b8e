#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work=$SIGNOFF_DIR
  mkdir -p "$work"
else
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

# one bench: compile, run, and print its figure line
run_bench() {
  local name=$1 figure=$2
  shift 2
  local log="$work/$name.log"

  if ! iverilog -g2012 -Wall -Wno-timescale -o "$work/$name.vvp" "$@" > "$log.compile" 2>&1; then
    cat "$log.compile" >&2
    echo "$name: iverilog failed" >&2
    exit 1
  fi
  if ! vvp -n "$work/$name.vvp" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "$name: vvp failed" >&2
    exit 1
  fi

  grep '^FAIL' "$log" >&2 || true
  local lines
  lines=$(grep -cE "^$figure = [0-9]+\$" "$log" || true)
  if [[ "$lines" != 1 ]]; then
    tail -n 20 "$log" >&2
    echo "$name: $lines lines of $figure, one expected" >&2
    exit 1
  fi
  grep -E "^$figure = [0-9]+\$" "$log"
}

cd "$root"
run_bench quota_seq_tb failures \
  tb/quota_seq_tb.sv model/quota_model.sv rtl/quota_seq.sv
run_bench quota_seq_reset_tb unknown_outputs \
  tb/quota_seq_reset_tb.sv rtl/quota_seq.sv
