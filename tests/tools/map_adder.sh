#!/usr/bin/env bash
# Yosys maps the test adder onto every written Liberty file
set -euo pipefail
cd "$(dirname "$0")/../.."

mapfile -t libraries < <(ls build/lib/*/*.lib 2>/dev/null || true)
if [ ${#libraries[@]} -eq 0 ]; then
  echo "map_adder: no Liberty file under build/lib" >&2
  exit 1
fi

mkdir -p build/tools
failures=0
for lib in "${libraries[@]}"; do
  name=$(basename "$lib" .lib)
  stat_file=build/tools/adder_$name.stat
  if ! LIB=$lib OUT=$stat_file yosys -q -c yosys/map_adder.tcl > build/tools/adder_$name.log 2>&1; then
    echo "map_adder: $name: yosys failed (build/tools/adder_$name.log)"
    failures=$((failures + 1))
    continue
  fi

  # cell types in the mapped netlist against the library's cells
  used=$(awk '/Number of cells/ {list=1; next} list && NF==2 && $1 ~ /^[0-9]+$/ {print $2} list && NF==2 && $2 ~ /^[0-9]+$/ {print $1}' "$stat_file" | sort -u)
  known=$(grep -oE '^\s*cell\s*\(\s*"?[A-Za-z0-9_]+' "$lib" | sed -E 's/.*\(\s*"?//' | sort -u)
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
  if [ $bad -eq 0 ]; then
    echo "map_adder: $name: mapped with $(echo "$used" | tr '\n' ' ')"
  else
    failures=$((failures + 1))
  fi
done

echo "map_adder: ${#libraries[@]} libraries, $failures failed"
[ $failures -eq 0 ]
