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


def prepare_dir(work):
    """A run folder with the kit's .spiceinit copied in, plus `set num_threads=1`: ngspice
    otherwise runs its device evaluation on OpenMP threads, and with several cells simulated
    at once (make -j) the threads of different processes spin against each other (measured:
    4 runs on 2 cores went from ~1 s each to minutes)."""
    os.makedirs(work, exist_ok=True)
    init = os.path.join(work, ".spiceinit")
    tmp = init + ".tmp"
    shutil.copy(kit.kit_file("libs.tech", "ngspice", ".spiceinit"), tmp)
    with open(tmp, "a") as f:
        f.write("\n* added by bench/spice.py: one thread per ngspice process\nset num_threads=1\n")
    os.replace(tmp, init)
    return work


def workdir(*parts):
    """build/bench/<parts>, prepared for ngspice (see prepare_dir)."""
    return prepare_dir(os.path.join(kit.ROOT, "build", "bench", *parts))


def corner_lib(c):
    return f".lib cornerMOShv.lib {c['section']}\n.temp {c['temp']}\n"


def run(deck_path):
    """Run ngspice in batch mode in the deck's folder; return (stdout, measurements dict).
    No wall-clock limit (a verdict never depends on seconds): ngspice bounds each solution
    by its own iteration counts (itl1, itl4) and stops a transient whose step falls below
    its minimum ("timestep too small")."""
    env = dict(os.environ, PDK="ihp-sg13g2")
    d = os.path.dirname(deck_path)
    p = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)], cwd=d, env=env,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if p.returncode != 0 or re.search(r"^Error|fatal", p.stdout, re.M | re.I):
        tail = "\n".join(p.stdout.splitlines()[-15:])
        raise kit.CheckError(f"ngspice failed on {deck_path}:\n{tail}")
    meas = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M):
        meas[m.group(1).lower()] = float(m.group(2))
    return p.stdout, meas


def read_last_point(path):
    """{vector name without v(): value} of the last point of an ngspice ascii raw file
    (voltages and the time; currents left out), None if it is not one."""
    try:
        text = open(path).read()
        head, values = text.split("Values:\n", 1)
        nv = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.M).group(1))
        npt = int(re.search(r"^No\. Points:\s*(\d+)", head, re.M).group(1))
        var = re.findall(r"^\s+(\d+)\s+(\S+)\s+(\S+)", head.split("Variables:\n", 1)[1], re.M)[:nv]
        tok = values.split()
        last = tok[(npt - 1) * (nv + 1) + 1:npt * (nv + 1)]
    except (OSError, AttributeError, ValueError, IndexError):
        return None
    if npt < 1 or len(var) != nv or len(last) != nv:
        return None
    out = {}
    for (_, name, kind), v in zip(var, last):
        if kind == "time":
            out["time"] = float(v)
        elif kind == "voltage":
            out[name[2:-1] if name.startswith("v(") else name] = float(v)
    return out
