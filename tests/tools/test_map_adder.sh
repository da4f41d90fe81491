#!/usr/bin/env bash
# The adder mapping check passes on a good library and fails on bad input
set -uo pipefail
cd "$(dirname "$0")/../.."

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
good=tests/fixtures/islet_R_tt.lib
passed=0
failed=0

expect() {
  local want=$1 name=$2
  shift 2
  if tests/tools/map_adder.sh "$@" > "$work/$name.out" 2>&1; then got=pass; else got=fail; fi
  if [ "$got" = "$want" ]; then
    echo "test_map_adder: $name: $got as expected"
    passed=$((passed + 1))
  else
    echo "test_map_adder: $name: $got, expected $want"
    sed 's/^/    /' "$work/$name.out"
    failed=$((failed + 1))
  fi
}

# library without its NAND2 cell: the mapped adder uses a cell outside it
awk '/^  cell \(NAND2xp5/ {skip = 1} skip && /^  }$/ {skip = 0; next} !skip' "$good" > "$work/no_nand.lib"

# library cut off in the middle of a table
head -c 20000 "$good" > "$work/truncated.lib"

expect pass good "$good"
expect fail missing_cell "$work/no_nand.lib"
expect fail truncated "$work/truncated.lib"
expect fail absent "$work/absent.lib"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
