"""Shared ngspice plumbing for the benches: a build folder with the kit's .spiceinit
copied in at run time (never committed), the corner list from tech/corners.tsv, and a
runner that returns ngspice's printed measurements."""
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "checks"))
import kit  # noqa: E402,F401  (re-exported for the benches)


def workdir(*parts):
    """build/bench/<parts>, with the kit's .spiceinit beside the decks."""
    d = os.path.join(kit.ROOT, "build", "bench", *parts)
    os.makedirs(d, exist_ok=True)
    shutil.copy(kit.kit_file("libs.tech", "ngspice", ".spiceinit"), os.path.join(d, ".spiceinit"))
    return d


def corner_lib(c):
    return f".lib cornerMOShv.lib {c['section']}\n.temp {c['temp']}\n"


def run(deck_path, timeout=600):
    """Run ngspice in batch mode in the deck's folder; return (stdout, measurements dict)."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    d = os.path.dirname(deck_path)
    p = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)], cwd=d, env=env,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout)
    if p.returncode != 0 or re.search(r"^Error|fatal", p.stdout, re.M | re.I):
        tail = "\n".join(p.stdout.splitlines()[-15:])
        raise kit.CheckError(f"ngspice failed on {deck_path}:\n{tail}")
    meas = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M):
        meas[m.group(1).lower()] = float(m.group(2))
    return p.stdout, meas
