#!/bin/bash
# make check reports itself when a check fails: the recipe of make check (RUN_CHECKS in the
# Makefile, run as `make check-selftest`) on planted stamps in a scratch folder. Case 1: one
# check fails, one passes, one depends on the failing one: make check's end must still run,
# print "make check: FAILED" naming the failing check and the one that did not run, write its
# report, print the not-met list, and exit non-zero. Case 2: the passing check alone: "make
# check: all passed", exit 0.
set -u
cd "$(dirname "$0")/../.."
unset MAKEFLAGS MAKELEVEL MFLAGS
pass=0 fail=0
ok() { echo "ok   $1"; pass=$((pass + 1)); }
bad() { echo "FAIL $1"; fail=$((fail + 1)); }
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT
out=$(make --no-print-directory check-selftest SELFTEST="$tmp/a" 2>&1); rc=$?
[ $rc -ne 0 ] && ok "failing check: exit $rc" || bad "failing check: exit 0: $out"
grep -q "^make check: FAILED (1 failed, 1 not run, 1 passed" <<< "$out" && ok "FAILED line" || bad "no FAILED line: $out"
grep -q "FAILED: planted_fail: planted_fail: FAILED on purpose" <<< "$out" && ok "the failing check named with its verdict" || bad "failing check not named: $out"
grep -q "not run: planted_after" <<< "$out" && ok "the check after it named as not run" || bad "dependent check not named: $out"
grep -q "^not met: " <<< "$out" && ok "not-met list printed after a failure" || bad "no not-met list: $out"
grep -qx "check: 1 passed, 2 failed" <<< "$out" && ok "closing count" || bad "no closing count: $out"
grep -q "| planted_fail | FAILED | planted_fail: FAILED on purpose |" "$tmp/a/reports/check.md" 2>/dev/null && ok "report written" || bad "report missing or wrong: $tmp/a/reports/check.md"
out=$(make --no-print-directory check-selftest SELFTEST="$tmp/b" SELFTEST_GOALS="$tmp/b/check/planted_pass.ok" 2>&1); rc=$?
[ $rc -eq 0 ] && ok "passing check: exit 0" || bad "passing check: exit $rc: $out"
grep -q "^make check: all passed (1 checks" <<< "$out" && ok "all passed line" || bad "no all passed line: $out"
[ "$(tail -n 1 <<< "$out")" = "check: 1 passed, 0 failed" ] && ok "last line counts" || bad "last line: $(tail -n 1 <<< "$out")"
echo "check failure report: $pass passed, $fail failed"
[ $fail -eq 0 ]
