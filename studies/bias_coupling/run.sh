#!/usr/bin/env bash
# Bias rail coupling study
set -euo pipefail
cd "$(dirname "$0")"
work=../../build/studies/bias_coupling
mkdir -p "$work"

# extract each Metal3 arrangement with Magic
for variant in adjacent blocked shielded; do
  python3 row.py "$variant" "$work/$variant.gds"
  printf 'gds read %s.gds\nload row\nextract all\next2spice cthresh 0\next2spice format ngspice\next2spice -o %s.spice\nquit -noprompt\n' \
    "$variant" "$variant" > "$work/$variant.tcl"
  (cd "$work" && magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" "$variant.tcl" > "$variant.log" 2>&1)
  echo "$variant: coupling capacitors"
  grep -E '^C[0-9]+ ' "$work/$variant.spice" | grep -v ' sub ' || { echo "no coupling in $variant" >&2; exit 1; }
done

# simulate the rise of VBN and the fall of the high level
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
echo "set num_threads=1" >> "$work/.spiceinit"
cp probe.sp "$work/"
(cd "$work" && PDK=ihp-sg13g2 ngspice -b probe.sp > probe.log 2>&1) || { echo "ngspice failed" >&2; exit 1; }
grep -E '^(coupling|rise_mv|out_before|out_least) = ' "$work/probe.log"
