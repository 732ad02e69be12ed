#!/bin/bash
# scripts/setup.sh names what is missing in one line each and exits 2, and make stops there
# even after a good build (no stamp hides a kit that went away): a kit folder that does not
# exist (the made-up name nokit), and each variable of the environment unset.
set -u
cd "$(dirname "$0")/../.."
unset MAKEFLAGS MAKELEVEL MFLAGS
pass=0 fail=0
case_() {  # name, want exit, want text, command... (the output must be exactly one setup line)
  local name=$1 rc_want=$2 want=$3; shift 3
  local out rc n
  out=$("$@" 2>&1); rc=$?
  n=$(grep -c "^setup: " <<< "$out")
  if [ $rc -eq "$rc_want" ] && [[ "$out" == *"$want"* ]] && [ "$n" -eq 1 ]; then
    echo "ok   $name: exit $rc: $(grep '^setup: ' <<< "$out")"; pass=$((pass + 1))
  else
    echo "FAIL $name: exit $rc (want $rc_want), $n setup lines, want '$want': $out"; fail=$((fail + 1))
  fi
}
case_ kit_gone 2 "setup: missing the IHP SG13G2 kit: no folder nokit/ihp-sg13g2 (PDK_ROOT=nokit)" env PDK_ROOT=nokit scripts/setup.sh
case_ no_pdk_root 2 "setup: missing PDK_ROOT" env -u PDK_ROOT scripts/setup.sh
case_ no_python_exe 2 "setup: missing PYTHON_EXE" env -u PYTHON_EXE scripts/setup.sh
case_ python_exe_wrong 2 "setup: missing klayout/docopt in PYTHON_EXE=nokit-python" env PYTHON_EXE=nokit-python scripts/setup.sh
case_ no_flow_home 2 "setup: missing FLOW_HOME" env -u FLOW_HOME scripts/setup.sh
case_ flow_home_wrong 2 "setup: missing OpenROAD-flow-scripts with the ihp-sg13g2 platform at FLOW_HOME=nokit" env FLOW_HOME=nokit scripts/setup.sh
case_ bad_option 2 "setup: usage" scripts/setup.sh --nokit
# make and make check after a good build: setup runs first and stops them
case_ make_kit_gone 2 "setup: missing the IHP SG13G2 kit: no folder nokit/ihp-sg13g2" env PDK_ROOT=nokit make --no-print-directory
case_ make_check_kit_gone 2 "setup: missing the IHP SG13G2 kit: no folder nokit/ihp-sg13g2" env PDK_ROOT=nokit make --no-print-directory check
echo "setup: $pass passed, $fail failed" | sed 's/^setup:/setup test:/'
[ $fail -eq 0 ]
