#!/usr/bin/env bash
# Bias rail coupling study
set -euo pipefail
cd "$(dirname "$0")"
root=../..
work=$root/build/studies/bias_coupling
mkdir -p "$work"

# read the rated load and the row length
eval "$(python3 rating.py)"
echo "rated_vbp_pf = $(python3 -c "print($rated_vbp * 1e12)")"
echo "rated_vbn_pf = $(python3 -c "print($rated_vbn * 1e12)")"
echo "slice_um = $slice_um"
echo "row_um = $row_um"

# export the schematic netlists of the gate and the bias
make -s -C "$root" build/views/cdl/dcl_buf.cdl build/views/cdl/dcl_bias.cdl
for cell in dcl_buf dcl_bias; do
  # the kit's MOS models are subcircuits, so the exported M devices become X instances
  sed -E 's/^M/XM/' "$root/build/views/cdl/$cell.cdl" > "$work/$cell.spice"
done

# extract each Metal3 arrangement with Magic
coupling() {
  awk -v a="$2" -v b="$3" '$1 ~ /^C[0-9]+$/ && (($2 == a && $3 == b) || ($2 == b && $3 == a)) { sub(/f$/, "", $4); print $4 }' "$1"
}
for variant in adjacent blocked shielded; do
  python3 row.py "$variant" "$row_um" "$work/$variant.gds"
  printf 'gds read %s.gds\nload row\nextract all\next2spice cthresh 0\next2spice format ngspice\next2spice -o %s.spice\nquit -noprompt\n' \
    "$variant" "$variant" > "$work/$variant.tcl"
  (cd "$work" && magic -dnull -noconsole -rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" "$variant.tcl" > "$variant.log" 2>&1)
  [ -s "$work/$variant.spice" ] || { echo "Magic wrote no netlist for $variant" >&2; exit 1; }
done
adjacent=$(coupling "$work/adjacent.spice" VBN AGGRESSOR)
blocked=$(coupling "$work/blocked.spice" VBN AGGRESSOR)
shield=$(coupling "$work/shielded.spice" VBN SHIELD_LOW)
through=$(coupling "$work/shielded.spice" VBN AGGRESSOR)
for name in adjacent blocked shield; do
  [[ ${!name} =~ ^[0-9.]+$ ]] || { echo "no single $name coupling in the extraction: '${!name}'" >&2; exit 1; }
done
[ -z "$through" ] || { echo "the shielded row couples VBN to the aggressor by ${through} fF" >&2; exit 1; }
echo "adjacent_ff = $adjacent"
echo "blocked_ff = $blocked"
echo "shield_ff = $shield"
echo "shield_per_slice_ff = $(python3 -c "print(round(2 * $shield * $slice_um / $row_um, 3))")"

# simulate the rise of VBN and the fall of the high level
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
echo "set num_threads=1" >> "$work/.spiceinit"
cp probe.sp "$work/"
for value in 0 "${blocked}f" "${adjacent}f"; do
  printf '.param coupling=%s rated_vbp=%s rated_vbn=%s\n' "$value" "$rated_vbp" "$rated_vbn" > "$work/setting.inc"
  (cd "$work" && PDK=ihp-sg13g2 ngspice -b probe.sp > "probe_$value.log" 2>&1) || { echo "ngspice failed at $value" >&2; exit 1; }
  if grep -qiE 'error|warning: .*not found' "$work/probe_$value.log"; then
    echo "ngspice reported an error at $value, see $work/probe_$value.log" >&2
    exit 1
  fi
  echo "coupling = $value"
  grep -E '^(rise_mv|out_before|out_least) = ' "$work/probe_$value.log"
done
