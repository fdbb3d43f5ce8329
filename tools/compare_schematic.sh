#!/usr/bin/env bash
# SCHEMATIC AGAINST SCHEMATIC
# Netlists each leaf schematic as it was at a base revision and compares it in netgen with the
# netlist of the working tree (build/xschem/CELL.spice, from make netlists), with the kit's LVS setup.
# A redrawn sheet must give the same circuit: same devices, sizes and connections. Device names and
# sizes are compared as text as well, since benches probe devices by name and netgen does not match names.
#   tools/compare_schematic.sh BASE [CELL ...]      (default: every leaf)
# Logs in build/compare/CELL.log. Exit 1 if any cell does not match uniquely or cannot be compared.
set -uo pipefail
base=${1:?usage: tools/compare_schematic.sh BASE [CELL ...]}
shift
cells=${*:-bias pseudores lna_ota lna_cmfb lshift fbarray buf_amp buf_cmfb}
rc_file=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
setup=$PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
out=build/compare
mkdir -p "$out/base" "${HOME:?}/.xschem"
status=0

# device name, model and sizes of each element line, nets left out, sorted
devices() {
  awk '/^\.subckt/ { inside = 1; next } /^\.ends/ { inside = 0 } inside && !/^\*/' "$1" |
    sed -e ':join' -e '$!N; s/\n+/ /; t join' -e 'P; D' |
    awk 'NF { line = $1; for (i = 2; i <= NF; i++) if ($i ~ /=/ || $i ~ /^sg13|^cap_|^rppd|^rhigh|^rsil/) line = line " " $i; print line }' |
    sort
}

for cell in $cells; do
  log=$out/$cell.log
  if ! git show "$base:xschem/$cell.sch" > "$out/base/$cell.sch" 2> "$log"; then
    echo "$cell: no schematic at $base"; status=1; continue
  fi
  xschem -n -s -q -x --rcfile "$rc_file" --tcl 'set top_is_subckt 1; set undo_type memory' \
    -o "$out/base" -N "$cell.spice" "$out/base/$cell.sch" >> "$log" 2>&1
  for netlist in "$out/base/$cell.spice" "build/xschem/$cell.spice"; do
    [ -s "$netlist" ] || { echo "$cell: no netlist $netlist"; status=1; continue 2; }
  done
  if ! diff <(devices "$out/base/$cell.spice") <(devices "build/xschem/$cell.spice") > "$out/$cell.devices.diff"; then
    echo "$cell: DIFFERENT devices ($base against the working tree), see $out/$cell.devices.diff"
    status=1; continue
  fi
  netgen -batch lvs "$out/base/$cell.spice $cell" "build/xschem/$cell.spice $cell" "$setup" \
    "$out/$cell.out" >> "$log" 2>&1
  # netgen writes its verdict for the top cell last; property errors print on their own line
  verdict=$(grep -E "^(Final result|Circuits match|Netlists do not match|Cells have no pins)" "$out/$cell.out" | tail -1)
  if grep -q "Circuits match uniquely" <<< "$verdict" && ! grep -q "Property errors were found" "$out/$cell.out"; then
    echo "$cell: match ($base against the working tree)"
  else
    echo "$cell: DIFFERENT ($base against the working tree): ${verdict:-no verdict in $out/$cell.out}"
    status=1
  fi
done
exit $status
