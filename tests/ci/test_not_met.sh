#!/bin/bash
# The list of figures not yet met (checks/not_met.py, tech/not-met.tsv): the committed list is
# well formed; the release gate refuses a list with one row (just past the limit of none) and
# lets the header alone pass (just inside); each malformed list gives one line naming the
# file and line, exit 2; `make release` refuses while tech/not-met.tsv holds a row.
set -u
cd "$(dirname "$0")/../.."
C=tests/cases/not_met
pass=0 fail=0
case_() {  # name, want exit, want text (stdout+stderr), command...
  local name=$1 rc_want=$2 want=$3; shift 3
  local out rc
  out=$("$@" 2>&1); rc=$?
  if [ $rc -eq "$rc_want" ] && [[ "$out" == *"$want"* ]]; then
    echo "ok   $name: exit $rc: $(printf '%s' "$out" | tail -n 1)"; pass=$((pass + 1))
  else
    echo "FAIL $name: exit $rc (want $rc_want), want text '$want': $out"; fail=$((fail + 1))
  fi
}
one_line() {  # the command must print exactly one line
  local name=$1; shift
  local n; n=$("$@" 2>&1 | grep -c .)
  if [ "$n" -eq 1 ]; then echo "ok   $name: one line"; pass=$((pass + 1)); else echo "FAIL $name: $n lines"; fail=$((fail + 1)); fi
}
case_ committed_list_reads 0 "not met:" python3 checks/not_met.py print
case_ release_refuses_one_row 1 "release: refused: 1 figure not yet met in $C/one_row.tsv" python3 checks/not_met.py release --list $C/one_row.tsv
case_ release_passes_empty_list 0 "holds no row" python3 checks/not_met.py release --list $C/empty.tsv
case_ print_empty_list 0 "not met: 0 figures" python3 checks/not_met.py print --list $C/empty.tsv
case_ bad_fields 2 "$C/bad_fields.tsv:2: want 5 tab-separated fields" python3 checks/not_met.py print --list $C/bad_fields.tsv
case_ bad_empty 2 "$C/bad_empty.tsv:2: empty field: measured" python3 checks/not_met.py print --list $C/bad_empty.tsv
case_ bad_twice 2 "$C/bad_twice.tsv:3: figure listed twice (first on line 2)" python3 checks/not_met.py print --list $C/bad_twice.tsv
case_ bad_header 2 "$C/bad_header.tsv:1: want the header line" python3 checks/not_met.py release --list $C/bad_header.tsv
case_ missing_list 2 "nokit.tsv: missing" python3 checks/not_met.py release --list nokit.tsv
for f in bad_fields bad_empty bad_twice bad_header; do one_line "one line: $f" python3 checks/not_met.py print --list $C/$f.tsv; done
# make release itself, on the committed list: refused while it holds a row (nothing packed)
rows=$(python3 checks/not_met.py print | head -n 1 | awk '{print $3}')
if [ "$rows" != "0" ]; then
  out=$(env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS make --no-print-directory release 2>&1); rc=$?
  if [ $rc -ne 0 ] && [[ "$out" == *"release: refused: $rows figures not yet met in tech/not-met.tsv"* ]] && [[ "$out" != *"release: wrote"* ]]; then
    echo "ok   make_release_refuses: $out"; pass=$((pass + 1))
  else
    echo "FAIL make_release_refuses: exit $rc: $out"; fail=$((fail + 1))
  fi
fi
# with an empty list the gate lets make release on to its next refusal (no passing make check
# of this commit in an empty build folder, or a work tree with changes): nothing packed
tmp=$(mktemp -d)
out=$(env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS make --no-print-directory release NOT_MET=$C/empty.tsv B="$tmp" 2>&1); rc=$?
if [ $rc -ne 0 ] && [[ "$out" == *"holds no row"* ]] && [[ "$out" == *"release: refused: "* ]] && [ -z "$(find "$tmp" -type f)" ]; then
  echo "ok   make_release_past_empty_list: $(printf '%s' "$out" | grep 'refused')"; pass=$((pass + 1))
else
  echo "FAIL make_release_past_empty_list: exit $rc: $out"; fail=$((fail + 1))
fi
rm -rf "$tmp"
echo "not-met list: $pass passed, $fail failed"
[ $fail -eq 0 ]
