#!/usr/bin/env bash
# Yosys maps the test adder onto every written Liberty file, and OpenSTA
# writes its SDF and reads it back
set -euo pipefail
cd "$(dirname "$0")/../.."

# libraries named on the command line, else every written one
if [ $# -gt 0 ]; then
  libraries=("$@")
else
  mapfile -t libraries < <(ls build/lib/*/*.lib 2>/dev/null || true)
fi
if [ ${#libraries[@]} -eq 0 ]; then
  echo "map_adder: no Liberty file to map onto" >&2
  exit 1
fi
for lib in "${libraries[@]}"; do
  [ -f "$lib" ] || { echo "map_adder: $lib does not exist" >&2; exit 1; }
done

mkdir -p build/tools
failures=0
for lib in "${libraries[@]}"; do
  name=$(basename "$lib" .lib)
  stat_file=build/tools/adder_$name.stat
  netlist=build/tools/adder_$name.v
  sdf=build/tools/adder_$name.sdf
  rm -f "$stat_file" "$netlist" "$sdf"
  # a library of two cell classes is mapped through NAND and NOT gates
  known=$(grep -oE '^\s*cell\s*\(\s*"?[A-Za-z0-9_]+' "$lib" | sed -E 's/.*\(\s*"?//' | sort -u)
  flavour_env=()
  if [ "$(echo "$known" | grep -c .)" -lt 3 ]; then
    flavour=$(echo "$known" | head -n 1 | sed -E 's/.*_ASAP7_75t_//')
    flavour_env=(FLAVOUR="$flavour")
  fi
  if ! env LIB="$lib" OUT="$stat_file" NETLIST="$netlist" "${flavour_env[@]}" yosys -q -c yosys/map_adder.tcl > build/tools/adder_$name.log 2>&1; then
    echo "map_adder: $name: yosys failed (build/tools/adder_$name.log)"
    failures=$((failures + 1))
    continue
  fi

  # cell types in the mapped netlist against the library's cells
  # the cell list follows the "N cells" line, one "count type" line each
  used=$(awk 'list && NF == 2 && $1 ~ /^[0-9]+$/ {print $2; next} {list = 0} /^ *[0-9]+ +cells$/ {list = 1}' \
           "$stat_file" | sort -u)
  if [ -z "$used" ]; then
    echo "map_adder: $name: no cells found in the statistics"
    failures=$((failures + 1))
    continue
  fi
  bad=0
  for cell in $used; do
    if [[ "$cell" == \$* ]]; then
      echo "map_adder: $name: unmapped gate $cell"
      bad=1
    elif ! grep -qx "$cell" <<< "$known"; then
      echo "map_adder: $name: cell $cell is not in $lib"
      bad=1
    fi
  done
  if [ $bad -ne 0 ]; then
    failures=$((failures + 1))
    continue
  fi
  echo "map_adder: $name: mapped with $(echo "$used" | tr '\n' ' ')"

  # SDF written and read back; any warning or error line fails
  sdf_log=build/tools/sdf_$name.log
  if ! env LIB="$lib" NETLIST="$netlist" SDF="$sdf" sta -no_init -no_splash -exit sta/sdf_adder.tcl \
         > "$sdf_log" 2>&1; then
    echo "map_adder: $name: sta failed ($sdf_log)"
    failures=$((failures + 1))
    continue
  fi
  if grep -qiE 'warning|error' "$sdf_log"; then
    echo "map_adder: $name: sta printed a warning or an error ($sdf_log):"
    grep -iE 'warning|error' "$sdf_log" | head -n 5 | sed 's/^/    /'
    failures=$((failures + 1))
    continue
  fi

  # every arc annotated: the total row of report_annotated_delay reads "N N 0"
  total=$(awk '/^-+$/ {rule++; next} rule == 2 && NF == 3 {print; exit}' "$sdf_log")
  read -r arcs annotated missing <<< "$total"
  if ! [[ "${arcs:-}" =~ ^[0-9]+$ && "${annotated:-}" =~ ^[0-9]+$ && "${missing:-}" =~ ^[0-9]+$ ]]; then
    echo "map_adder: $name: no annotation total in $sdf_log"
    failures=$((failures + 1))
    continue
  fi
  if [ "$arcs" -eq 0 ] || [ "$missing" -ne 0 ] || [ "$annotated" -ne "$arcs" ]; then
    echo "map_adder: $name: SDF annotates $annotated of $arcs arcs"
    failures=$((failures + 1))
    continue
  fi
  echo "map_adder: $name: SDF read back, $arcs arcs annotated, $(grep -c 'COND' "$sdf") conditional delays"
done

echo "map_adder: ${#libraries[@]} libraries, $failures failed"
[ $failures -eq 0 ]
