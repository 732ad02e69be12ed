"""Strike current pulses of the SEU bench: one definition, used by the decks and by the
charge test (tests/seu/test_pulses.py).

Shapes (time constants fixed for SG13G2 130 nm bulk, 3.3 V thick-oxide devices):

  eq1   I(t) = Q * 2/(T*sqrt(pi)) * sqrt(t/T) * exp(-t/T)         eq. (1) of the paper
        T = 50 ps. The paper uses T = 20 ps for 65 nm. The 3.3 V devices of SG13G2 sit on a
        130 nm bulk process with lighter-doped, deeper drain junctions and wider depletion
        regions (3.3 V reverse bias), so the funnel/drift collection is slower; 50 ps (2.5x)
        is the figure the schematic-level topology work (reports/topology.md, section 4)
        used. No measured SG13G2 collection-time figure is available to this project, so
        the value is kept (nothing measured argues for another one).
  dexp  I(t) = Q/(tf-tr) * (exp(-t/tf) - exp(-t/tr))               double exponential
        tr = 10 ps, tf = 200 ps: fast drift rise, slow diffusion tail (the tail is what a
        130 nm bulk strike adds over the drift component); kept from the topology work for
        the same reason. It is the harder case for redundant cells (holds the struck node
        wrong longer).

Both integrate to Q over t in [0, inf):  eq1: 2/sqrt(pi) * Gamma(3/2) = 1;
dexp: (tf - tr)/(tf - tr) = 1.

Collection cut-off (the one definition of the project's strike model; the schematic-level
topology runs use it too, bench/topology/Makefile): the source is a current from the struck
node to the rail of the struck junction, multiplied by a smooth switch that stops it once
the junction is forward biased by more than CLAMP_V (an NMOS drain below VSS - 0.6 V, a PMOS drain above
VDD + 0.6 V; 50 mV wide). The kit's junction diodes alone cannot carry the mA peaks of a
100 fC pulse (reports/topology.md, section 4). The charge quoted is the pulse's nominal Q;
the charge actually delivered is measured per run (column qdel of the run tables).
"""
import math

PS = 1e-12
FC = 1e-15
CLAMP_V = 0.6
CLAMP_W = 0.05

# name -> (kind, a, b): eq1 (T, -) or dexp (tr, tf), times in ps
SHAPES = {
    "eq1": ("eq1", 50.0, 0.0),
    "dexp": ("dexp", 10.0, 200.0),
}
SHAPE_TEXT = {
    "eq1": "eq. (1), T = 50 ps",
    "dexp": "double exp., tr = 10 ps, tf = 200 ps",
}


def control_values(shape):
    """Values of the deck's control sources (shape selector and time constants in ps)."""
    if shape not in SHAPES:
        raise ValueError(f"unknown pulse shape '{shape}' (known: {', '.join(SHAPES)})")
    kind, a, b = SHAPES[shape]
    if kind == "eq1":
        return {"shp": 1.0, "ta": a, "tr": 10.0, "tf": 200.0}
    return {"shp": 0.0, "ta": 50.0, "tr": a, "tf": b}


def unit_expr(t0, shp="ctl_shp", ta="ctl_ta", tr="ctl_tr", tf="ctl_tf"):
    """ngspice B-source expression of the unit-charge current (A per C, integral 1) of the
    pulse starting at t0 seconds; the shape and its time constants (ps) are read from the
    voltages of the control nodes, so one deck runs every shape (alter)."""
    t = f"max(time-{t0:.6e},0)"
    T = f"(v({ta})*1e-12)"
    Tr = f"(v({tr})*1e-12)"
    Tf = f"(v({tf})*1e-12)"
    eq1 = f"2/({T}*sqrt(pi))*sqrt({t}/{T})*exp(-{t}/{T})"
    dexp = f"(exp(-{t}/{Tf})-exp(-{t}/{Tr}))/({Tf}-{Tr})"
    return f"(v({shp})*{eq1}+(1-v({shp}))*{dexp})"


def clamp_expr(site, hit, vdd):
    """Smooth switch (1 = collecting) of an NMOS (hit 'N') or PMOS ('P') drain strike."""
    if hit == "N":
        return f"1/(1+exp(-(v({site})+{CLAMP_V:g})/{CLAMP_W:g}))"
    return f"1/(1+exp((v({site})-{vdd + CLAMP_V:g})/{CLAMP_W:g}))"


# source models: 'cutoff' (the project's: the collection cut-off above) and 'ideal' (the
# current alone, as the paper's eq. (1) is applied: delivers the nominal charge whatever the
# struck node does; the known-answer cases of tests/seu/test_cases.py name one or the other)
SOURCES = ("cutoff", "ideal")


def source_lines(tag, site, hit, t0, vdd, qnode, model="cutoff"):
    """Deck lines of one strike source at `site`: charge in fC from v(qnode); a 0 V sense
    source in series (its current integrates to the delivered charge). NMOS hit: current
    from the site to VSS; PMOS hit: from VDD into the site. model: one of SOURCES."""
    if model not in SOURCES:
        raise ValueError(f"unknown source model '{model}' (known: {', '.join(SOURCES)})")
    f = f"v({qnode})*1e-15*{unit_expr(t0)}"
    if model == "cutoff":
        f += f"*{clamp_expr(site, hit, vdd)}"
    if hit == "N":
        return [f"B{tag} {site} sn{tag} I = {f}", f"Vsn{tag} sn{tag} VSS 0"]
    return [f"Vsn{tag} VDD sn{tag} 0", f"B{tag} sn{tag} {site} I = {f}"]


def current(shape, q, t):
    """Python value of the same current (A) for charge q (C) at time t (s) after onset."""
    kind, a, b = SHAPES[shape]
    if t <= 0:
        return 0.0
    if kind == "eq1":
        T = a * PS
        return q * 2 / (T * math.sqrt(math.pi)) * math.sqrt(t / T) * math.exp(-t / T)
    tr, tf = a * PS, b * PS
    return q / (tf - tr) * (math.exp(-t / tf) - math.exp(-t / tr))
