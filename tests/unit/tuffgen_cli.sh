#!/bin/bash
# tuffgen must fail with one clear line and leave nothing behind on bad input.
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
  if [ $rc -ne 1 ] || [ "$lines" -ne 1 ] || [ "$files" -ne 0 ] || [[ "$err" != *"$want"* ]]; then
    echo "FAIL $name: rc=$rc lines=$lines files=$files: $err"; fail=1
  else
    echo "ok   $name: $err"
  fi
  rm -rf "$out"
}
check unknown_cell "unknown cell 'hvnope_x1'" "$gen" hvnope_x1
check no_pdk_root "PDK_ROOT is not set" env -u PDK_ROOT "$gen" hvinv_x1
check missing_kit "kit folder missing" env PDK_ROOT=/nonexistent "$gen" hvinv_x1
# A pair placed in one half must stop the generator (copy of the sources with a bad pair).
tmp=$(mktemp -d)
cp -r "$src/cells" "$src/tech" "$tmp/"
echo "CKA CKAN 0.5" >> "$tmp/cells/hvdcb_x2/pairs"
check pair_same_half "CKA and CKAN are in the same half" "$gen" --root "$tmp" hvdcb_x2
echo "CKA CKB 50" > "$tmp/cells/hvdcb_x2/pairs"
check pair_too_close "below 50" "$gen" --root "$tmp" hvdcb_x2
rm -rf "$tmp"
exit $fail
