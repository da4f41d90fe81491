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

# a when that names no pin of the cell: OpenSTA warns when it reads it
grep -q 'when : "!B"' "$good" || { echo "test_map_adder: $good has no XOR2 condition !B"; exit 1; }
sed 's/when : "!B"/when : "!Q"/' "$good" > "$work/bad_when.lib"
expect fail bad_when "$work/bad_when.lib"

# Listed miss (signoff/pending test:sdf_cond_unknown_pin): OpenSTA copies an
# sdf_cond into the SDF and matches it on reading without checking its pins,
# so a library whose sdf_cond names no pin passes.
sed 's/sdf_cond : "~B"/sdf_cond : "~Q"/' "$good" > "$work/bad_cond.lib"
if tests/tools/map_adder.sh "$work/bad_cond.lib" > "$work/bad_sdf_cond.out" 2>&1; then
  echo "test_map_adder: bad_sdf_cond: pass, a listed miss (test:sdf_cond_unknown_pin)"
else
  echo "test_map_adder: bad_sdf_cond: fail, the listed miss test:sdf_cond_unknown_pin is now caught"
fi

# stand-ins for sta: a crash, a warning, no annotation report, and arcs left unannotated
mkdir -p "$work/bin"
cat > "$work/bin/sta" <<'STA'
#!/usr/bin/env bash
case "$FAKE_STA" in
  crash) exit 3 ;;
  warning) echo "Warning: adder.sdf line 12, instance _40_ not found." ;;
  silent) ;;
  unannotated) printf -- '----\ncell arcs   76   70   6\n----\n   157   151   6\n' ;;
esac
touch "$SDF"
STA
chmod +x "$work/bin/sta"
for mode in crash warning silent unannotated; do
  PATH="$work/bin:$PATH" FAKE_STA=$mode expect fail "sta_$mode" "$good"
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
