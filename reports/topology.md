# Hardened latch / flip-flop topologies at schematic level (issue 4, first part)

Status: schematics written and simulated at schematic level (ngspice 45, IHP SG13G2
`sg13_hv_nmos`/`sg13_hv_pmos`, PSP models from `cornerMOShv.lib`). Not yet checked on an
extracted layout. Every number below names the command that produced it; all commands
run from the repository root and write only under `build/topology/`.

## 1. Cells and device counts

| cell | devices (N+P) | role |
|---|---|---|
| `hvtinv_x1` | 4 (2+2) | tristate inverter, pins A E EN Y |
| `hvtg_x1` | 2 (1+1) | transmission gate, pins A Y C CN |
| `hvcel2_x1` | 4 (2+2) | inverting 2-input C-element, pins A B Y, no keeper |
| `hvdcb_x2` | 8 (4+4) | dual clock buffer, CLK -> CKAN/CKA and CKBN/CKB, nothing shared past CLK |
| `hvseila_ref` | 30 (15+15) | reference (original SEILA) wiring, test cell, never shipped |
| `hvseila_imp` | 30 (15+15) | improved SEILA latch |
| `hvpplat` | 14 (7+7) | secondary latch with always-on PMOS pass transistor |
| `hvdff_tg` | 22 (11+11) | plain TG master-slave DFF, pins D CLK Q |
| `hvdff_rh1` | 52 (26+26) | DCB 8 + hvseila_imp 30 + inter-latch TI 4 + pplat storage 8 + Q inverter 2 |
| `hvdff_rh2` | 50 (25+25) | as rh1 with a TG (2) instead of the TI (4) between the latches |

Device ratio to the TGFF: rh1 52/22 = 2.36, rh2 50/22 = 2.27 (the paper reports area 2.00 and
2.05; a device count over-states the area of the many narrow devices). All L = 0.45 um, all
W multiples of 0.005 um and <= 3.5 um, NMOS bulk VSS, PMOS bulk VDD, X-form device lines.

## 2. Topologies

### 2.1 hvseila_imp (improved SEILA latch)
Transparent while CKA=CKB=0 (CKAN=CKBN=1), holds while CKA=CKB=1; as the master of a
positive-edge FF the pins take CKA=CKB=CLK. Polarity X1 = X2 = N1 = !D, Y = V = Z = D; the
output is Y.

```
TIA  D  -> X1   tristate inverter, half A pair (on while CKA=0)     XMP1 XMP2 XMN2 XMN1
TIB  D  -> X2   tristate inverter, half B pair (on while CKB=0)     XMP3 XMP4 XMN4 XMN3
SIA  -> X1      clocked split inverter, P gate Y, N gate Z (on CKA=1)  XMP5(Y) XMP6 XMN6 XMN5(Z)
SIB  -> X2      clocked split inverter, P gate Z, N gate Y (on CKB=1)  XMP7(Z) XMP8 XMN8 XMN7(Y)
CE1  (X1,X2) -> Y   C-element, HIGH threshold: P 3.5/3.5, N 0.6/0.6
CE2  (X1,X2) -> V   C-element, LOW threshold:  P 0.45/0.45, N 1/1
CE3  (Y,V)   -> N1  C-element, P 3.5, N 1
INV  N1      -> Z   weak inverter, P 1, N 0.3
SIA  P 2.5 / N 1.0  (low fight level Veq_A)   SIB  P 3.5 / N 0.5  (high fight level Veq_B)
TIA, TIB  P 3.5 / N 1.0
```

The two vulnerable nodes are Y (C-element output) and Z (inverter output); each drives
the two split inverters. Improved wiring: Y drives the PMOS of SIA and the NMOS of SIB, Z
the NMOS of SIA and the PMOS of SIB, so a pulse on either node turns on a device in only
one split inverter: only one of X1, X2 can move, and every gate that reads X1/X2 is a
C-element (CE1, CE2), which ignores a single moving input. Z is read from N1 =
CE3(Y, V), so no single storage node feeds Z on its own.

### 2.2 hvseila_ref (original wiring, test cell)
Identical netlist except two gate connections: `XMP7` gate Y (was Z) and `XMN7` gate Z
(was Y). Y then drives both PMOS gates and Z both NMOS gates of the split inverters
(the paper's flaw).

### 2.3 hvpplat
```
TI    D  -> S1   tristate inverter, on while CKA=1 (input gate, chain A)
INV1  S1 -> S2
PPASS S2 <-> S3  PMOS, gate tied to VSS (always on); S3 = "node 3"
FB    S3 -> S1   clocked inverter, on while CKB=0 (chain B); pull-down = clock NMOS +
                 TWO series NMOS both gated by S3
INVQ  S1 -> Q
```
S3 carries only PMOS (p+) diffusion: it cannot be struck by an NMOS drain hit at all; a
1->0 pulse on S2 reaches S3 only through the pass device, which stops conducting near
|Vtp| (S3 rests at the weak low of the pass device, see 5.2). The S3-gated NMOS stack limits
the static current of FB that this weak low causes.

### 2.4 hvdff_tg
Clock inverters CLK -> CKN -> CK; master TG1 (D->M1, on CLK=0), I2 (M1->M2), I3 (M2->M3),
TG2 (M3->M1, on CLK=1); slave TG3 (M2->S1, on CLK=1), I4 (S1->S2), I5 (S2->S3), TG4 (S3->S1,
on CLK=0); output I6 (S1->Q). Feedback inverters/TGs N 0.5 / P 1.5, forward N 1 / P 3.5.

### 2.5 hvdff_rh1 / hvdff_rh2
One CLK pin, two independent buffer chains (as `hvdcb_x2`): chain A (CKAN, CKA) for half A
(TIA, SIA, the slave input gate), chain B (CKBN, CKB) for half B (TIB, SIB, the slave
feedback). Master = hvseila_imp with CKA=CKB=CLK. rh1: tristate inverter Y -> S1 (on while
CLK=1, chain A). rh2: transmission gate X1 -> S1 (on while CLK=1, chain A) -- the output
node of the master's tristate inverter TIA gets the extra connection; X1 = !D, so the slave
keeps the rh1 polarity (S1 = !D) and the cell loses exactly the two devices of the TI.
Slave = hvpplat storage (INV1, PPASS, FB) and Q = INV(S1).

### 2.6 Building blocks
`hvtinv_x1`: complementary enables E/EN, no internal enable inverter: every use in these
latches is clocked by the pair of its own half, which the DCB already provides in both
polarities; an internal inverter would add 2 devices per use, a skew between the two enable
gates and one in-cell node whose transient alone opens the gate. `hvcel2_x1`: no keeper
(floating hold measured in 5.3). `hvdcb_x2`: chain A and chain B each CLK -> INV -> CKxN ->
INV -> CKx.

## 3. Why this topology; what changed against latches.md candidates A and B

**The fight level.** When a node that drives a split inverter is struck, that inverter's
PMOS and NMOS are both on and its output X settles at a fight level Veq set by the two
devices (the same devices in both directions). In the reference wiring a Y hit (Y holds 1)
pulls both X up to Veq, a Z hit (Z holds 0) pulls both X down to the same Veq.

**Candidate A fails by construction.** A reads Z = INV(X2) while X2 is restored through SIB,
one of whose gates is Z: in the improved wiring a Y hit with Y=0 pulls X2 down to Veq_B and
needs Veq_B > VM(INV) to leave Z alone, while a Z hit with Z=1 pulls X2 up to the same
Veq_B and needs Veq_B < VM(INV). No sizing satisfies both; this is the 65-78 fC failure of
latches.md. Any inverter fed by one split-inverter output has the same loop, so Z must be
fed by a C-element of nodes that do not include Z: N1 = CE3(Y, V) (as B).

**Candidate B cannot show the reference flaw at both nodes with equal C-elements.** In the
reference, a Y hit fails if V = CE2(X1,X2) flips (then N1 = CE3(Y, V) and Z follow):
Veq > VM(CE2). A Z hit fails if Y = CE1(X1,X2) flips (then P(Y) turns off, both X go to
the rail, V and N1 follow and Z stays wrong): Veq < VM(CE1). With equal C-elements these
exclude each other; B (P 2 / N 0.75 split inverters, equal CEs) failed only at Y.
**Change:** CE1 gets a high threshold (P 3.5 / N 0.6), CE2 a low one (P 0.45 / N 1.0), and
the split inverters put Veq between them; the output inverter of Z is made weak
(N 0.3 / P 1) so that a Z hit keeps Z wrong long enough for that cascade. In the improved
wiring every C-element sees only one moving input, so the skewed thresholds cost nothing
there. SIA and SIB differ (SIA P 2.5 / N 1.0, SIB P 3.5 / N 0.5): the improved latch's
slowest recovery is a Y hit while Y=0, where CE1's weak NMOS stack must pull Y back with
X2 held at SIB's fight level; a high Veq_B keeps that stack conducting. An earlier sizing
with equal-ish split inverters (SIA N 1.4, SIB N 0.9, P 3.5) left Y stuck at ss with the
double-exponential pulse between 100 and 500 fC (and used a 1.4 um NMOS, wider than the row's
~1.1 um band); the present sizing holds there (section 5).

Device count is B's (30); A's 22-device form cannot be made robust (above).

## 4. Strike model and benches

* Bench: `bench/topology/upset.py` (driver, standard library), run through
  `make -C bench/topology latch|ff|pplat|misc`. Each ngspice deck includes the cell's LVS
  schematic unchanged, writes the state through the cell's own pins (latch: transparent,
  closes at 0.8 ns, D flips to the opposite value at 1.0 ns and must be ignored; FF: CLK
  rises at 0.8 ns, for CLK=0 states falls at 1.8 ns, D constant as in the paper's test),
  strikes 0.5 ns (latch) / 1.0 ns (FF) after the last clock edge, and checks every storage
  node and the output 2.0 ns after the strike starts against a golden run without strike.
  The golden run is itself checked (stored value correct, nodes at the rails) and the
  bench exits non-zero otherwise. All cases of one cell/corner/node run in one ngspice
  process (`alter` of control sources), 8 processes in parallel. Corners from
  `tech/corners.tsv` (section, supply, temperature read from it).
* Hit type: a node holding 1 loses charge to VSS (NMOS drain hit), a node holding 0 gains
  it from VDD (PMOS drain hit). A hit is only applied if the node has a junction of that
  type (`cells/<cell>/nodes`); hvpplat's S3 has only PMOS diffusion, so S3 holding 1 is
  listed n/a.
* Pulse shapes: eq. (1) of the paper with T = 50 ps (`se50`), and a double exponential
  with tr = 10 ps, tf = 200 ps (`de10_200`). The paper uses T = 20 ps for 65 nm. 130 nm bulk
  junctions are deeper and less doped, and the 3.3 V thick-oxide devices have wider
  depletion regions and lighter drains, so the collection is slower: T = 50 ps (2.5x). The
  double exponential adds the diffusion tail commonly used for 130 nm bulk (tf 100-300 ps);
  the long tail is the harder case for a redundant latch because it holds the struck node
  wrong for longer.
* Junction clamp: the kit's PSP hv model computes ad/as/pd/ps itself when as=0 (checked:
  an explicit as=ad=0.34 pm^2, ps=pd=2.68 um gives the identical diode current). But the
  junctions cannot clamp a pure current source: the forward current of the drain of a 1 um
  NMOS is only 5.6 uA / 23 uA / 77 uA / 150 uA at 0.6 / 0.8 / 1.0 / 1.2 V below VSS at tt
  (3.5 um PMOS above VDD: 14 / 60 / 227 / 461 uA; ss similar) (command
  `python3 bench/topology/misc.py junction --corners tt,ss`),
  while eq. (1) at 500 fC / 50 ps peaks at about 5 mA. A first run with a pure current
  source drove struck nodes to -15 V / +20 V (as latches.md saw). Larger explicit areas
  would need some 50x the real drain area, so instead the strike source is made
  bias-dependent: it stops delivering once the struck junction is forward biased by more
  than 0.6 V (smooth cut, 50 mV wide), the behaviour of a real collecting junction whose
  field has collapsed. The charge Q quoted is the pulse's nominal (deposited) charge. The
  struck-node voltage range is logged for every run and listed under each table.
* Ceiling: 500 fC (see 5.1 for the factor against the TGFF).

## 5. Results
FILLED BELOW
