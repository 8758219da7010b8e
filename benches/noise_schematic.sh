#!/usr/bin/env bash
# noise_schematic: the noise bench (benches/noise.sp) on the schematic cells, whatever netlist
# the configuration simulates for drawn blocks. signoff gives the corner's models, temperature
# and vdd in $SIGNOFF_HEADER; the cells are read from cells/ as written. Prints the bench's
# figures as `name = value`, and fails when ngspice reports an error or a figure is missing.
set -euo pipefail
root=$PWD
deck=$SIGNOFF_DIR/noise_schematic.sp
{
  echo "quota-accumulator noise bench on the schematic (written by benches/noise_schematic.sh)"
  echo ".include $SIGNOFF_HEADER"
  for cell in "$root"/cells/*.spice; do echo ".include $cell"; done
  # the bench's own lines, less its title, its includes and its default supply
  sed -e '1d' -e '/^\.include /d' -e '/^\.param vdd=/d' "$root/benches/noise.sp"
} > "$deck"
cd "$SIGNOFF_DIR"
ngspice -b "$deck" > noise_schematic.log 2>&1 || { echo "ngspice failed: see $SIGNOFF_DIR/noise_schematic.log" >&2; exit 1; }
if grep -qiE '^(Error|.*aborted)' noise_schematic.log; then
  grep -iE '^(Error|.*aborted)' noise_schematic.log | head -5 >&2
  exit 1
fi
figures=$(grep -E '^(in_rms_na(_iq|_fs)?|(nmem|pmem|nout|pout|core|servo|bias|bias_cm)_na_(iq|fs)|ktc_(nmem|pmem|nout|pout)_na|hold_c_(nmem|pmem|nout|pout)_ff|hold_op(_nmem|_pmem|_nout|_pout)?_mv) = ' noise_schematic.log)
for name in in_rms_na in_rms_na_iq in_rms_na_fs; do
  grep -q "^$name = " <<< "$figures" || { echo "figure $name missing from noise_schematic.log" >&2; exit 1; }
done
for source in nmem pmem nout pout core servo bias; do
  for level in iq fs; do
    grep -q "^${source}_na_$level = " <<< "$figures" || { echo "figure ${source}_na_$level missing from noise_schematic.log" >&2; exit 1; }
  done
done
echo "$figures"
