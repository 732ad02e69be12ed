#!/usr/bin/env python3
"""The strike sources of the SEU bench deliver the charge they are set to.

    python3 tests/seu/test_pulses.py

1. ngspice, on the exact source lines the bench decks use (bench/seu/pulses.py
   source_lines, with the decks' onset T0; step capped at 1 ps, see STEP): the
   integral of the sense-source current over the bench's window [T0, TSTOP] must equal the
   set charge within TOL, for both shapes, both hit types (NMOS: site held at 0 V, charge
   to VSS; PMOS: site held at VDD, charge from VDD) and 10 fC and 1000 fC.
2. Python, on the same formulas (pulses.current), composite Simpson over [0, TSTOP - T0]
   on a 0.01 ps grid: integral = Q within TOL_PY.
3. The collection cut-off works: with the struck site held 1.0 V beyond the rail (forward
   biased junction), the source delivers less than 1 % of Q; the ideal source (pulses.SOURCES,
   used by the known-answer cases) delivers Q within TOL there.
4. The test can fail: the same comparisons run on deliberately mis-normalised sources (eq. 1
   with 1.9 instead of 2 in its prefactor; the double exponential divided by tf instead of
   tf - tr; in Python, the current scaled by 1.001) must report a charge error, else this
   test fails.
Writes only under build/tests/seu/. One line per check; exit 0 if all pass, 1 otherwise.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "bench", "seu"))
import common  # noqa: E402
import dut as D  # noqa: E402
import engine as E  # noqa: E402
import pulses  # noqa: E402
from common import spice  # noqa: E402

TOL = 0.002      # ngspice: 0.2 % of Q
# 1 ps step cap: `meas integ` integrates the sense current trapezoidally over the time
# points, and with the sites held by ideal sources nothing else limits the step; with the
# bench's 10 ps strike-window breakpoints that quadrature alone is 0.37 % short for eq. (1)
# (its sqrt(t) onset), which says nothing about the source (measured).
STEP = 1e-12
TOL_PY = 1e-4    # Python quadrature: 0.01 % of Q
VDD = 3.3
CHARGES = (10.0, 1000.0)


MUTANTS = (("2/((v(ctl_ta)", "1.9/((v(ctl_ta)"),
           ("/((v(ctl_tf)*1e-12)-(v(ctl_tr)*1e-12))", "/((v(ctl_tf)*1e-12))"))


def mutate(lines):
    out = []
    for l in lines:
        if not l.startswith("B"):
            out.append(l)
            continue
        for a, b in MUTANTS:
            if a not in l:
                raise SystemExit(f"test_pulses: cannot plant the fault: '{a}' not in the source line")
            l = l.replace(a, b)
        out.append(l)
    return out


def deck(site_v_n, site_v_p, wrong=False, model="cutoff"):
    """Two sources (NMOS hit on site sn, PMOS hit on site sp), sites held by ideal sources;
    wrong: the mis-normalised sources of part 4; model: the source model (pulses.SOURCES)."""
    fix = mutate if wrong else (lambda x: x)
    L = ["* SEU pulse charge test (tests/seu/test_pulses.py)",
         f"VDD VDD 0 {VDD}", "VSS VSS 0 0",
         f"Vsite_n site_n 0 {site_v_n}", f"Vsite_p site_p 0 {site_v_p}",
         "Vctl_shp ctl_shp 0 1", "Vctl_ta ctl_ta 0 50", "Vctl_tr ctl_tr 0 10", "Vctl_tf ctl_tf 0 200",
         "Vctl_q0 ctl_q0 0 0", "Vctl_q1 ctl_q1 0 0",
         f"Vbrk ctl_brk 0 PWL({E.brk_points(E.FULL.breaks, D.STD.T0)})", "Rbrk ctl_brk 0 1meg"]
    L += fix(pulses.source_lines(0, "site_n", "N", D.STD.T0, VDD, "ctl_q0", model))
    L += fix(pulses.source_lines(1, "site_p", "P", D.STD.T0, VDD, "ctl_q1", model))
    L += [".control"]
    k = 0
    names = []
    for shape in pulses.SHAPES:
        for q in CHARGES:
            for tag in (0, 1):
                for key, v in pulses.control_values(shape).items():
                    L.append(f"alter vctl_{key} dc = {v:g}")
                L.append(f"alter vctl_q{tag} dc = {q:g}")
                L.append(f"alter vctl_q{1 - tag} dc = 0")
                L.append(f"tran 1p {D.STD.TSTOP:.6e} 0 {STEP:.6e}")
                L.append(f"meas tran r{k} integ i(vsn{tag}) from={D.STD.T0:.6e} to={D.STD.TSTOP:.6e}")
                names.append((k, shape, q, "N" if tag == 0 else "P"))
                k += 1
    L += ["quit", ".endc", ".end", ""]
    return "\n".join(L), names


def run_spice(work, name, text):
    path = os.path.join(work, name)
    with open(path, "w") as f:
        f.write(text)
    p = subprocess.run(["ngspice", "-b", name], cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    with open(path + ".log", "w") as f:
        f.write(p.stdout)
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(r\d+)\s*=\s*([-+0-9.eE]+)", p.stdout, re.M)}


def simpson(f, a, b, n):
    h = (b - a) / n
    s = f(a) + f(b)
    for i in range(1, n):
        s += (4 if i % 2 else 2) * f(a + i * h)
    return s * h / 3


def charge_checks(work, name, text, names):
    """[(label, ok, message)] of a charge deck: delivered = set charge within TOL."""
    got = run_spice(work, name, text)
    out = []
    for k, shape, q, hit in names:
        v = got.get(f"r{k}")
        if v is None:
            out.append((f"{shape} {hit} hit Q={q:g} fC", False, f"no measurement (see build/tests/seu/{name}.log)"))
            continue
        qd = abs(v) / pulses.FC
        err = qd / q - 1
        out.append((f"{shape} {hit} hit Q={q:g} fC", abs(err) <= TOL,
                    f"delivered {qd:.4f} fC, error {err * 100:+.4f} % (tolerance {TOL * 100:g} %)"))
    return out


def py_check(fn, q):
    """(ok, error) of the Simpson integral of fn(t) over the bench window against q."""
    span = D.STD.TSTOP - D.STD.T0
    n = int(round(span / 0.01e-12))
    n += n % 2
    err = simpson(fn, 0.0, span, n) / q - 1
    return abs(err) <= TOL_PY, err


def main():
    work = spice.prepare_dir(common.build("tests", "seu"))
    t = common.Tally()
    note = t.note
    # 1. ngspice, site at its own rail (reverse/zero bias: collecting)
    for label, ok, msg in charge_checks(work, "pulses.sp", *deck(0.0, VDD)):
        note(ok, f"ngspice {label}: {msg}")
    # 2. Python quadrature of the same formulas over the same window
    q = 100 * pulses.FC
    span = D.STD.TSTOP - D.STD.T0
    for shape in pulses.SHAPES:
        ok, err = py_check(lambda t: pulses.current(shape, q, t), q)
        note(ok, f"python {shape} Q=100 fC over {span * 1e9:.2f} ns: error {err * 100:+.5f} % "
                 f"(tolerance {TOL_PY * 100:g} %)")
    # 3. the cut-off: sites forward biased by 1.0 V
    text, names = deck(-1.0, VDD + 1.0)
    got = run_spice(work, "clamp.sp", text)
    for k, shape, qq, hit in names:
        v = got.get(f"r{k}")
        ok = v is not None and abs(v) / pulses.FC < 0.01 * qq
        note(ok, f"cut-off {shape} {hit} hit Q={qq:g} fC, junction 1.0 V forward: "
                 + (f"delivered {abs(v) / pulses.FC:.4g} fC (limit 1 % of Q)" if v is not None else "no measurement"))
    # 3b. the ideal source (the known-answer cases' other model) ignores the junction: with the
    # sites 1.0 V forward biased it still delivers the set charge
    for label, ok, msg in charge_checks(work, "ideal.sp", *deck(-1.0, VDD + 1.0, model="ideal")):
        note(ok, f"ideal source {label}, junction 1.0 V forward: {msg}")
    # 4. the comparisons catch a wrong source
    for label, ok, msg in charge_checks(work, "wrong.sp", *deck(0.0, VDD, wrong=True)):
        note(not ok, f"planted fault caught: mis-normalised {label}: {msg}"
                     + ("" if not ok else " -- NOT caught"))
    for shape in pulses.SHAPES:
        ok, err = py_check(lambda t: 1.001 * pulses.current(shape, q, t), q)
        note(not ok, f"planted fault caught: python {shape} current x1.001: error {err * 100:+.5f} %"
                     + ("" if not ok else " -- NOT caught"))
    t.finish("seu pulses", f"checks (charge within {TOL * 100:g} % in ngspice and {TOL_PY * 100:g} % in "
             "Python, cut-off below 1 %, the ideal source unclamped, planted normalisation faults caught)")


if __name__ == "__main__":
    main()
