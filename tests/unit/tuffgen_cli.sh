#!/bin/bash
# tuffgen must fail with one clear line, exit status 2, and leave nothing behind on bad input.
set -u
gen=$1 src=$2
fail=0
check() {  # name, expected text, command...
  local name=$1 want=$2; shift 2
  local out; out=$(mktemp -d)
  local args=("$@")
  [[ " $* " == *" --root "* ]] || args+=(--root "$src")
  local err; err=$("${args[@]}" --out "$out/build" 2>&1 >/dev/null)
  local rc=$?
  local lines; lines=$(printf '%s\n' "$err" | grep -c .)
  local files; files=$(find "$out" -type f | wc -l)
  if [ $rc -ne 2 ] || [ "$lines" -ne 1 ] || [ "$files" -ne 0 ] || [[ "$err" != *"$want"* ]]; then
    echo "FAIL $name: rc=$rc lines=$lines files=$files: $err"; fail=1
  else
    echo "ok   $name: $err"
  fi
  rm -rf "$out"
}
check unknown_cell "unknown cell 'hvnope_x1'" "$gen" hvnope_x1
check no_pdk_root "PDK_ROOT is not set" env -u PDK_ROOT "$gen" hvinv_x1
check kit_gone "kit folder missing" env PDK_ROOT=nokit "$gen" hvinv_x1
# A pair placed in one half must stop the generator (copy of the sources with a bad pair).
tmp=$(mktemp -d)
cp -r "$src/cells" "$src/tech" "$tmp/"
echo "CKA CKAN 0.5" >> "$tmp/cells/hvdcb_x2/pairs"
check pair_same_half "CKA and CKAN are in the same half" "$gen" --root "$tmp" hvdcb_x2
echo "CKA CKB 50" > "$tmp/cells/hvdcb_x2/pairs"
check pair_too_close "below 50" "$gen" --root "$tmp" hvdcb_x2
# An empty gate column (a slot empty in both lines) only parts devices: not at a row's end.
cp "$src/cells/hvdcb_x2/pairs" "$tmp/cells/hvdcb_x2/pairs"
sed -i 's/^\(  [np] \)/\1. /' "$tmp/cells/hvdcb_x2/hvdcb_x2.recipe"
check empty_column_at_end "is empty in both lines at the left end" "$gen" --root "$tmp" hvdcb_x2
rm -rf "$tmp"
# A cell-list line whose family folder or file is missing: the error names the list line.
# Just inside: the folder renamed to the family the line names builds.
tmp=$(mktemp -d)
cp -r "$src/cells" "$src/tech" "$tmp/"
awk '$1 == "hvinv_x2" { $2 = "hvnope" } { print }' "$src/cells/cells.list" > "$tmp/cells/cells.list"
n=$(grep -n "^hvinv_x2 " "$tmp/cells/cells.list" | cut -d: -f1)
check list_no_folder "cells/cells.list:$n: cell hvinv_x2: no folder cells/hvnope" "$gen" --root "$tmp"
mkdir "$tmp/cells/hvnope"
for f in "$tmp"/cells/hvinv_x2/hvinv_x2.*; do cp "$f" "$tmp/cells/hvnope/hvnope.${f##*.}"; done
rm "$tmp/cells/hvnope/hvnope.recipe"
check list_no_recipe "cells/cells.list:$n: cell hvinv_x2: no file cells/hvnope/hvnope.recipe" "$gen" --root "$tmp" hvinv_x2
cp "$tmp/cells/hvinv_x2/hvinv_x2.recipe" "$tmp/cells/hvnope/hvnope.recipe"
if out=$("$gen" --root "$tmp" --out "$tmp/build" hvinv_x2 2>&1) && [ -f "$tmp/build/gds/hvinv_x2.gds" ]; then
  echo "ok   list_folder_renamed: built from cells/hvnope"
else
  echo "FAIL list_folder_renamed: $out"; fail=1
fi
rm -rf "$tmp"
# Slices: bad input names the file and line, an unroutable net names the net and
# what blocked it; nothing is written.
check unknown_slice "unknown slice 'nope'" "$gen" --slice nope
# the product has no switch that drops the pair constraint (the planted fault is a patch
# applied to a copy of the source, tests/slice/nopair.patch)
check no_pair_switch "unknown option --no-pair-constraint" "$gen" --slice hvslice_cfg2 --no-pair-constraint
tmp=$(mktemp -d)
cp -r "$src/cells" "$src/tech" "$src/slices" "$tmp/"
sl="$tmp/slices/hvslice_cfg2"
cp "$sl/floorplan" "$tmp/fp"
echo "shelf 3" >> "$sl/floorplan"
check slice_floorplan "floorplan:$(wc -l < "$sl/floorplan"): unknown statement 'shelf'" "$gen" --root "$tmp" --slice hvslice_cfg2
cp "$tmp/fp" "$sl/floorplan"
sed -i 's/^column Xs1$/column Xs1 Xm1/' "$sl/floorplan"
check slice_column "a double-height instance (Xs1) fills its column alone" "$gen" --root "$tmp" --slice hvslice_cfg2
cp "$tmp/fp" "$sl/floorplan"
cp "$sl/hvslice_cfg2.spice" "$tmp/sp"
sed -i 's/ hvbuf_x2$/ hvnope_x2/' "$sl/hvslice_cfg2.spice"
check slice_cell "hvslice_cfg2.spice:$(grep -n hvnope_x2 "$sl/hvslice_cfg2.spice" | cut -d: -f1): instance Xso: unknown cell 'hvnope_x2'" "$gen" --root "$tmp" --slice hvslice_cfg2
cp "$tmp/sp" "$sl/hvslice_cfg2.spice"
echo "CKA CKB 50" > "$sl/pairs"
check slice_unroutable "the pair minimum 50.00 um to CK" "$gen" --root "$tmp" --slice hvslice_cfg2
echo "CKA NOPE 2" > "$sl/pairs"
check slice_pair_net "pairs:1: net NOPE is not a net of" "$gen" --root "$tmp" --slice hvslice_cfg2
rm -rf "$tmp"
# Cross lines (a pass device between the halves): the cases of tests/cases/pairs/cross_*.pairs,
# shared with checks/pair_spacing.py --self-test. First line "# cell CELL expect TEXT" (the
# generator must refuse with TEXT) or "# cell CELL pass TEXT" (it must build, TEXT in its
# --pairs output); "# recipe OLD => NEW" lines damage the cell's recipe. The case file is the
# cell's pair list.
for case in "$src"/tests/cases/pairs/cross_*.pairs; do
  read -r _ _ cell kind want < "$case"
  fam=$(awk -v c="$cell" '$1 == c { print $2 }' "$src/cells/cells.list")
  tmp=$(mktemp -d)
  cp -r "$src/cells" "$src/tech" "$tmp/"
  cp "$case" "$tmp/cells/$fam/pairs"
  recipe="$tmp/cells/$fam/$fam.recipe"
  text=$(cat "$recipe")
  while IFS= read -r line; do
    [[ "$line" == "# recipe "* ]] || continue
    edit=${line#"# recipe "}
    old=${edit%% => *} new=${edit#* => }
    if [[ "$text" != *"$old"* ]]; then echo "FAIL $(basename "$case"): '$old' not in the recipe of $cell"; fail=1; fi
    text=${text/"$old"/"$new"}
  done < "$case"
  printf '%s\n' "$text" > "$recipe"
  name=$(basename "$case" .pairs)
  if [ "$kind" = expect ]; then
    check "$name" "$want" "$gen" --root "$tmp" "$cell"
  else
    out=$("$gen" --root "$tmp" --out "$tmp/build" --pairs "$cell" 2>&1)
    if [ $? -ne 0 ] || [[ "$out" != *"$want"* ]]; then echo "FAIL $name: $out"; fail=1; else echo "ok   $name: built, $want"; fi
  fi
  rm -rf "$tmp"
done
exit $fail
