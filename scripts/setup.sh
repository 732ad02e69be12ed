#!/bin/bash
# Set up what tuffslice needs on this machine, and say in one line each what is missing.
#
#   scripts/setup.sh            install what is missing (Debian packages after `apt-get update`,
#                               the pinned Python packages of scripts/requirements.txt), then
#                               check every tool, kit and variable the build and checks use
#   scripts/setup.sh --all      the same, but run `apt-get update` and install every Debian
#                               package of the list even when all are present (.ci/run: proves
#                               that the list installs on a fresh machine)
#
# `make` and `make check` run it every time (it is quick when nothing is missing), so a kit or
# tool that went away since the last build is named at once. Exit 0 when all is there, 2 when
# something is missing (each missing thing on its own line "setup: missing ...").
set -u
cd "$(dirname "$0")/.."
all=0
case "${1:-}" in
  --all) all=1 ;;
  "") ;;
  *) echo "setup: usage: scripts/setup.sh [--all]" >&2; exit 2 ;;
esac
missing=0
say() { echo "setup: $*" >&2; }
miss() { say "missing $*"; missing=1; }

# ---- Debian packages the project uses (compiler, build, Boost.Polygon and Boost.Graph headers,
# patch for the planted faults applied to copies of the source)
DEB="g++ cmake make libboost-dev git tar mawk patch"
need_deb=""
for p in $DEB; do
  dpkg-query -W -f='${Status}' "$p" 2>/dev/null | grep -q "install ok installed" || need_deb="$need_deb $p"
done
if [ $all -eq 1 ] || [ -n "$need_deb" ]; then
  pkgs=${need_deb:-}; [ $all -eq 1 ] && pkgs=$DEB
  if [ "$(id -u)" -eq 0 ] && command -v apt-get >/dev/null 2>&1; then
    say "apt-get update, then installing:$pkgs"
    if ! { apt-get update -qq >/dev/null && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $pkgs >/dev/null; }; then
      say "apt-get could not install:$pkgs"
    fi
  fi
  for p in $DEB; do
    dpkg-query -W -f='${Status}' "$p" 2>/dev/null | grep -q "install ok installed" || miss "Debian package $p (apt-get install $p)"
  done
fi

# ---- Python packages the checks and benches import, pinned (scripts/requirements.txt)
PY=${PY:-python3}
if ! command -v "$PY" >/dev/null 2>&1; then
  miss "$PY (the check scripts and benches)"
else
  # one interpreter start: the pins whose installed version differs
  off=$("$PY" - <<'PYEOF' 2>/dev/null
import importlib.metadata as m
for line in open("scripts/requirements.txt"):
    req = line.split("#", 1)[0].strip()
    if req:
        name, want = req.split("==")
        try:
            have = m.version(name)
        except m.PackageNotFoundError:
            have = None
        if have != want:
            print(f"{req} (have: {have or 'none'})")
PYEOF
  ) || off="(cannot read the installed versions)"
  if [ -n "$off" ]; then
    say "installing the pinned Python packages of scripts/requirements.txt: $(echo $off)"
    "$PY" -m pip install --quiet --disable-pip-version-check -r scripts/requirements.txt >/dev/null 2>&1 ||
      miss "the Python packages of scripts/requirements.txt ($PY -m pip install -r scripts/requirements.txt failed)"
  fi
  "$PY" -c 'import klayout.db, matplotlib' 2>/dev/null || miss "a working klayout.db and matplotlib in $PY"
fi

# ---- tools that are not Debian packages here: checked, not installed
tool() {  # command, what it is for
  command -v "$1" >/dev/null 2>&1 || miss "$1 on PATH ($2)"
}
tool ngspice "simulation benches"
tool magic "extraction"
tool netgen "LVS of extracted netlists"
tool iverilog "Verilog models"
tool vvp "Verilog models"
tool openroad "the test block and STA"
tool sta "OpenSTA on the Liberty files"
tool yosys "OpenROAD-flow-scripts"

# ---- the kit, the kit's Python, the flow scripts: from the environment, never a default path
if [ -z "${PDK_ROOT:-}" ]; then
  miss "PDK_ROOT (the folder that holds ihp-sg13g2)"
else
  k="$PDK_ROOT/ihp-sg13g2"
  if [ ! -d "$k" ]; then
    miss "the IHP SG13G2 kit: no folder $k (PDK_ROOT=$PDK_ROOT)"
  else
    for f in libs.tech/klayout/tech/drc/run_drc.py libs.tech/klayout/tech/lvs/run_lvs.py \
             libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json libs.tech/klayout/tech/sg13g2.lyp \
             libs.tech/ngspice/.spiceinit libs.tech/magic/ihp-sg13g2.magicrc libs.tech/netgen/ihp-sg13g2_setup.tcl \
             libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef libs.ref/sg13g2_io/lef/sg13g2_io.lef; do
      [ -e "$k/$f" ] || miss "kit file $k/$f"
    done
  fi
fi
if [ -z "${PYTHON_EXE:-}" ]; then
  miss "PYTHON_EXE (the Python with klayout and docopt that runs the kit's run_drc.py and run_lvs.py)"
elif ! "$PYTHON_EXE" -c 'import klayout.db, docopt' 2>/dev/null; then
  miss "klayout/docopt in PYTHON_EXE=$PYTHON_EXE (the kit's run_drc.py and run_lvs.py need them)"
fi
if [ -z "${FLOW_HOME:-}" ]; then
  miss "FLOW_HOME (OpenROAD-flow-scripts' flow folder)"
elif [ ! -f "$FLOW_HOME/Makefile" ] || [ ! -d "$FLOW_HOME/platforms/ihp-sg13g2" ]; then
  miss "OpenROAD-flow-scripts with the ihp-sg13g2 platform at FLOW_HOME=$FLOW_HOME"
fi

[ $missing -eq 0 ] || exit 2
exit 0
