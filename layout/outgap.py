# ============================================================================
# outgap.py    OUTGAP core drawn with the kit's PCells
# ============================================================================
import math
import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path.append(str(KIT / "python"))
sys.path.append(str(KIT / "python" / "pycell4klayout-api" / "source" / "python"))
os.environ.setdefault("KLAYOUT_PATH", str(KIT))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "outgap.gds"

# ============================================================================
# Device tables
# ============================================================================
# One line a device, as in the block's schematic: name, type, w, l, ng, then
# the nets (drain gate source body for a MOS, plus minus for rppd and cmim).
# The drawing places every MOS and rppd in table order, PMOS in the upper row
# and the rest in the lower row, and every cmim to the right of the rows.

BIAS = """
top1      rppd   1u     9u     -   vdd     top1
top2      rppd   1u     9u     -   top1    top2
bot1      rppd   1u     9u     -   bias_p  bot1
top3      rppd   1u     9u     -   top2    top3
top4      rppd   1u     9u     -   top3    top4
top5      rppd   1u     9u     -   top4    top5
top6      rppd   1u     9u     -   top5    top6
bot2      rppd   1u     9u     -   bot1    foot
top7      rppd   1u     9u     -   top6    top7
top8      rppd   1u     9u     -   top7    bias_p
foot      nmos   4u     0.13u  2   foot    enable  vss     vss
pullup    pmos   1u     0.13u  1   bias_p  enable  vdd     vdd
decouple  cmim   36.5u  36.5u  -   bias_p  vdd
"""

ATTENUATOR = """
clamp     nmos   30u    0.13u  15  sw_in   gate_b  vss     vss
switch    nmos   32u    0.13u  16  sw_in   gate    rf_out  vss
block     cmim   25.8u  25.8u  -   sw_in   drive
"""

EDGE_CHAIN = """
t1p   pmos  6u     0.13u  4   trig_b  trigger  vdd   vdd
t1n   nmos  3u     0.13u  2   trig_b  trigger  vss   vss
e1p   pmos  2u     0.13u  1   en_b    enable   vdd   vdd
e1n   nmos  1u     0.13u  1   en_b    enable   vss   vss
e2p   pmos  4u     0.13u  2   en      en_b     vdd   vdd
e2n   nmos  2u     0.13u  1   en      en_b     vss   vss
f1p   pmos  2u     0.13u  1   fire_e  trig_b   vdd   vdd
f2p   pmos  2u     0.13u  1   fire_e  en       vdd   vdd
f1n   nmos  2u     0.13u  1   fire_e  trig_b   f1    vss
f2n   nmos  2u     0.13u  1   f1      en       vss   vss
d1p   pmos  1u     0.13u  1   fd1     fire_e   vdd   vdd
d1n   nmos  0.5u   0.13u  1   fd1     fire_e   vss   vss
d2p   pmos  1u     0.13u  1   fd2     fd1      vdd   vdd
d2n   nmos  0.5u   0.13u  1   fd2     fd1      vss   vss
d3p   pmos  2u     0.13u  1   fd3     fd2      vdd   vdd
d3n   nmos  1u     0.13u  1   fd3     fd2      vss   vss
d4p   pmos  6u     0.13u  4   fire_b  fd3      vdd   vdd
d4n   nmos  3u     0.13u  2   fire_b  fd3      vss   vss
l1p   pmos  1.5u   0.13u  1   ld      line     vdd   vdd
l1n   nmos  0.3u   0.13u  1   ld      line     vss   vss
l2p   pmos  2u     0.13u  1   ld_pos  ld       vdd   vdd
l2n   nmos  1u     0.13u  1   ld_pos  ld       vss   vss
h1p   pmos  2u     0.13u  1   held_b  line     vdd   vdd
h2p   pmos  2u     0.13u  1   held_b  ld_pos   vdd   vdd
h1n   nmos  2u     0.13u  1   held_b  line     h1    vss
h2n   nmos  2u     0.13u  1   h1      ld_pos   vss   vss
s1p   pmos  4u     0.13u  2   stop    trig_b   vdd   vdd
s2p   pmos  4u     0.13u  2   stop    en       vdd   vdd
s3p   pmos  4u     0.13u  2   stop    held_b   vdd   vdd
s1n   nmos  12u    0.13u  8   stop    trig_b   s1    vss
s2n   nmos  12u    0.13u  8   s1      en       s2    vss
s3n   nmos  12u    0.13u  8   s2      held_b   vss   vss
s4p   pmos  3u     0.13u  2   stop_b  stop     vdd   vdd
s4n   nmos  1.5u   0.13u  1   stop_b  stop     vss   vss
o1p   pmos  1.5u   0.13u  1   od      stop     vdd   vdd
o1n   nmos  0.3u   0.5u   1   od      stop     vss   vss
oc    cmim  5u     5u     -   od      vss
o2p   pmos  2u     0.13u  1   od_pos  od       vdd   vdd
o2n   nmos  1u     0.13u  1   od_pos  od       vss   vss
c1p   pmos  1.8u   0.13u  1   car_b   carrier  vdd   vdd
c1n   nmos  0.8u   0.13u  1   car_b   carrier  vss   vss
a1p   pmos  6u     0.13u  4   a1      stop_b   vdd   vdd
a2p   pmos  4u     0.13u  2   arm     car_b    a1    vdd
a3p   pmos  2u     0.13u  1   arm     arm_b    a1    vdd
a1n   nmos  2u     0.13u  1   arm     stop_b   vss   vss
a2n   nmos  0.5u   0.13u  1   arm     car_b    a2    vss
a3n   nmos  0.5u   0.13u  1   a2      arm_b    vss   vss
a4p   pmos  3u     0.13u  2   arm_b   arm      vdd   vdd
a4n   nmos  1.5u   0.13u  1   arm_b   arm      vss   vss
k1p   pmos  8u     0.13u  4   k1      en_b     vdd   vdd
k2p   pmos  8u     0.13u  4   live    stop     k1    vdd
k3p   pmos  0.5u   0.13u  1   k3      arm      k1    vdd
k4p   pmos  0.5u   0.13u  1   k3      car_b    k1    vdd
k5p   pmos  1u     0.13u  1   k5      dead     k3    vdd
k6p   pmos  1u     0.13u  1   live    od_pos   k5    vdd
k1n   nmos  4u     0.13u  2   live    en_b     vss   vss
k2n   nmos  6u     0.13u  4   live    stop     k7    vss
k3n   nmos  4u     0.13u  2   k7      arm      k8    vss
k4n   nmos  6u     0.13u  4   k8      car_b    vss   vss
k5n   nmos  1u     0.13u  1   k7      dead     vss   vss
k6n   nmos  3u     0.13u  2   k7      od_pos   vss   vss
v1p   pmos  2u     0.13u  1   dead    live     vdd   vdd
v1n   nmos  0.5u   0.13u  1   dead    live     vss   vss
v2p   pmos  12u    0.13u  4   nb      live     vdd   vdd
v2n   nmos  6u     0.13u  2   nb      live     vss   vss
r1p   pmos  12u    0.13u  4   ra1     nb       vdd   vdd
r1n   nmos  6u     0.13u  2   ra1     nb       vss   vss
r2p   pmos  36u    0.13u  12  ra      ra1      vdd   vdd
r2n   nmos  18u    0.13u  6   ra      ra1      vss   vss
r3p   pmos  60u    0.13u  40  run     ra       vdd   vdd
r3n   nmos  30u    0.13u  20  run     ra       vss   vss
btn   nmos  5u     0.13u  2   nb      vdd      bt    vss
btp   pmos  14u    0.13u  6   nb      vss      bt    vdd
b2p   pmos  36u    0.13u  12  rb      bt       vdd   vdd
b2n   nmos  18u    0.13u  6   rb      bt       vss   vss
b3p   pmos  160u   0.13u  40  run_b   rb       vdd   vdd
b3n   nmos  80u    0.13u  20  run_b   rb       vss   vss
"""

GLITCH = """
p1s   pmos  2u     0.13u  2   p1      bias_p       vdd   vdd
p1    pmos  2u     0.13u  2   s1      fire_b       p1    vdd
n1    nmos  1u     0.13u  1   s1      fire_b       vss   vss
p2s   pmos  4u     0.13u  2   p2      bias_p       vdd   vdd
p2    pmos  4u     0.13u  2   s2      s1           p2    vdd
n2    nmos  1u     0.13u  1   s2      s1           n2    vss
n2s   nmos  0.7u   0.13u  1   n2      glitch_tune  vss   vss
cr    cmim  4u     4u     -   s2      r2
nr    nmos  1u     0.13u  1   r2      range        vss   vss
p3s   pmos  6u     0.13u  4   p3      bias_p       vdd   vdd
p3    pmos  6u     0.13u  4   line    s2           p3    vdd
n3    nmos  3u     0.13u  2   line    s2           vss   vss
q1s   pmos  12u    0.13u  8   q1      bias_p       vdd   vdd
q1    pmos  12u    0.13u  8   q2      fire_b       q1    vdd
q2    pmos  12u    0.13u  8   gate    line         q2    vdd
q3    nmos  3u     0.13u  2   gate    fire_b       q3    vss
q4    nmos  3u     0.13u  2   gate    line         q3    vss
q3s   nmos  4u     0.13u  2   q3      vdd          vss   vss
lbp   pmos  1u     0.13u  1   line_b  line         vdd   vdd
lbn   nmos  0.5u   0.13u  1   line_b  line         vss   vss
cbp1  pmos  4u     0.13u  2   gate_b  gate         vdd   vdd
cbp2  pmos  4u     0.13u  2   gate_b  line_b       vdd   vdd
cbn1  nmos  4u     0.13u  2   gate_b  gate         cb    vss
cbn2  nmos  4u     0.13u  2   cb      line_b       vss   vss
"""

RING = """
tgn   nmos  8u     0.13u  4   tune_gate  run        ring_tune  vss
tgp   pmos  16u    0.13u  8   tune_gate  run_b      ring_tune  vdd
tgo   nmos  4u     0.13u  2   tune_gate  run_b      vss        vss
tdc   cmim  36.5u  36.5u  -   ring_tune  vss
ps1   pmos  160u   0.13u  64  pq1        bias_p     vdd        vdd
pw1   pmos  160u   0.13u  64  pw1        run_b      pq1        vdd
pi1   pmos  36u    0.13u  12  n1         carrier    pw1        vdd
ni1   nmos  12u    0.13u  6   n1         carrier    ns1        vss
ns1   nmos  24u    0.13u  12  ns1        tune_gate  vss        vss
rp1   pmos  4u     0.13u  2   n1         run        vdd        vdd
rd1   nmos  2u     0.13u  1   n1         vss        vss        vss
bp1   pmos  4u     0.13u  2   bd1        n1         vdd        vdd
bn1   nmos  2u     0.13u  1   bd1        n1         vss        vss
sp1   pmos  1u     0.13u  1   sd1        n1         vdd        vdd
sn1   nmos  0.5u   0.13u  1   sd1        n1         vss        vss
ps2   pmos  160u   0.13u  64  pq2        bias_p     vdd        vdd
pw2   pmos  160u   0.13u  64  pw2        run_b      pq2        vdd
pi2   pmos  36u    0.13u  12  n2         n1         pw2        vdd
ni2   nmos  12u    0.13u  6   n2         n1         ns2        vss
ns2   nmos  24u    0.13u  12  ns2        tune_gate  vss        vss
rd2   pmos  4u     0.13u  2   n2         vdd        vdd        vdd
rn2   nmos  2u     0.13u  1   n2         run_b      vss        vss
bp2   pmos  4u     0.13u  2   bd2        n2         vdd        vdd
bn2   nmos  2u     0.13u  1   bd2        n2         vss        vss
sp2   pmos  1u     0.13u  1   sd2        n2         vdd        vdd
sn2   nmos  0.5u   0.13u  1   sd2        n2         vss        vss
ps3   pmos  160u   0.13u  64  pq3        bias_p     vdd        vdd
pw3   pmos  160u   0.13u  64  pw3        run_b      pq3        vdd
pi3   pmos  36u    0.13u  12  carrier    n2         pw3        vdd
ni3   nmos  12u    0.13u  6   carrier    n2         ns3        vss
ns3   nmos  24u    0.13u  12  ns3        tune_gate  vss        vss
rd3   pmos  4u     0.13u  2   carrier    vdd        vdd        vdd
rn3   nmos  2u     0.13u  1   carrier    run_b      vss        vss
"""

BUFFER = """
ip    pmos  4u     0.13u  2   mid       carrier   vdd     vdd
in    nmos  2u     0.13u  1   mid       carrier   vss     vss
ap1   pmos  4u     0.13u  2   pull_up   mid       vdd     vdd
ap2   pmos  4u     0.13u  2   pull_up   run       vdd     vdd
an1   nmos  6u     0.13u  3   pull_up   mid       nand    vss
an2   nmos  6u     0.13u  3   nand      run       vss     vss
op1   pmos  8u     0.13u  4   nor       run_b     vdd     vdd
op2   pmos  8u     0.13u  4   pull_dn   mid       nor     vdd
on1   nmos  3u     0.13u  1   pull_dn   mid       vss     vss
on2   nmos  3u     0.13u  1   pull_dn   run_b     vss     vss
up    pmos  32u    0.13u  16  drive     pull_up   vdd     vdd
dn    nmos  12u    0.13u  6   drive     pull_dn   vss     vss
ep    pmos  0.3u   0.13u  1   enable_b  enable    vdd     vdd
en    nmos  0.3u   0.13u  1   enable_b  enable    vss     vss
ks    pmos  0.3u   0.13u  1   keep_p    enable_b  vdd     vdd
kp    pmos  0.3u   4u     1   drive     drive     keep_p  vdd
kn    nmos  0.3u   4u     1   drive     drive     keep_n  vss
kt    nmos  0.3u   0.13u  1   keep_n    enable    vss     vss
"""

BLOCKS = {
    "edge_chain": (EDGE_CHAIN, "trigger enable line carrier fire_b run run_b vdd vss", ()),
    "glitch":     (GLITCH,     "fire_b glitch_tune range bias_p gate gate_b line vdd vss", ()),
    "ring":       (RING,       "run run_b ring_tune bias_p carrier vdd vss", ("n1", "n2", "carrier")),
    "buffer":     (BUFFER,     "carrier run run_b enable drive vdd vss", ()),
    "attenuator": (ATTENUATOR, "drive gate gate_b rf_out vss", ()),
    "bias":       (BIAS,       "enable bias_p vdd vss", ()),
}

# ============================================================================
# Layers and rules
# ============================================================================
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
    "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = {"m1": ("v1", 190), "m2": ("v2", 190), "m3": ("v3", 190), "m4": ("v4", 190),
        "m5": ("tv1", 420)}
PAD = {"m1": 310, "m2": 390, "m3": 390, "m4": 390, "m5": 620, "tm1": 1640}
PIN, LABEL = 2, 25

WIRE = 200            # M2 to M4 strap width
COLUMN = 640          # stub pitch, so 390 nm pads keep their spacing
TRACK = 440           # channel track pitch
BAR = 300             # M1 terminal bar height
RAIL = 1000           # rail and tap height
RAIL_GAP = 300        # rail to the first terminal bar
CHANNEL_GAP = 700     # row edge to the nearest track
TAP_PITCH = 6000
STUB_GROUP = 5000     # one stub a terminal about every 5 um on wide devices


def um(text):
    return round(float(text.rstrip("u")) * 1000)


# ============================================================================
# Drawing helpers
# ============================================================================
def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(
        db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def strap(cell, layer, x0, y0, x1, y1, width=WIRE, end=150):
    """A straight wire between two points, reaching past each end for the via."""
    half = width // 2
    if y0 == y1:
        box(cell, layer, min(x0, x1) - end, y0 - half, max(x0, x1) + end, y0 + half)
    else:
        box(cell, layer, x0 - half, min(y0, y1) - end, x0 + half, max(y0, y1) + end)


def via(cell, x, y, bottom, top):
    """Cuts from bottom to top metal, with pads on the metals in between."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for level in levels[1:-1]:
        half = PAD[level] // 2
        box(cell, level, x - half, y - half, x + half, y + half)
    for level in levels[:-1]:
        cut, size = CUTS[level]
        box(cell, cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def pads(cell, layer, x, ys):
    half = PAD[layer] // 2
    for y in ys:
        box(cell, layer, x - half, y - half, x + half, y + half)


def pin(cell, layer, x0, y0, x1, y1, name):
    number = LAYERS[layer][0]
    cell.shapes(cell.layout().layer(number, PIN)).insert(db.Box(x0, y0, x1, y1))
    cell.shapes(cell.layout().layer(number, LABEL)).insert(
        db.Text(name, db.Trans((x0 + x1) // 2, (y0 + y1) // 2)))


def label(cell, layer, x, y, name):
    cell.shapes(cell.layout().layer(LAYERS[layer][0], LABEL)).insert(db.Text(name, db.Trans(x, y)))


def pcell(layout, name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def extent(cell, layer):
    index = cell.layout().layer(*LAYERS[layer])
    found = {it.shape().bbox().transformed(it.trans()) for it in cell.begin_shapes_rec(index).each()}
    return sorted(found, key=lambda one: (one.left, one.bottom))


# ============================================================================
# Devices
# ============================================================================
class Device:
    """One table line drawn upright, with (net, x, y, role) for each stub in its own frame."""

    def __init__(self, line):
        words = line.split()
        self.name, self.kind, self.w, self.l, fingers = words[:5]
        self.nets = words[5:]
        self.ng = 1 if fingers == "-" else int(fingers)
        self.row = "p" if self.kind == "pmos" else "cap" if self.kind == "cmim" else "n"
        self.x = 0
        if self.kind in ("nmos", "pmos") and self.nets[3] != ("vdd" if self.row == "p" else "vss"):
            raise ValueError(f"{self.name}: the rows tie every NMOS body to vss and PMOS body to vdd")

    def draw(self, layout, block):
        self.cell = layout.create_cell(f"{block}_{self.name}")
        if self.kind == "rppd":
            self._resistor(layout)
        elif self.kind in ("nmos", "pmos"):
            self._transistor(layout)

    # MOS with strapped source and drain combs and a contacted gate bar
    def _transistor(self, layout):
        device = pcell(layout, self.kind, w=self.w, l=self.l, ng=self.ng)
        active = device.bbox_per_layer(layout.layer(*LAYERS["activ"]))
        columns = max(3, math.ceil((active.width() + 600) / COLUMN))
        self.width = columns * COLUMN
        left = (self.width - active.width()) // 2 // 10 * 10
        bottom = BAR + 220
        self.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(left, bottom)))
        self.finger = active.height()
        top = bottom + active.height()
        drain_bar, gate_bar = top + 220, top + 740
        self.height = gate_bar + BAR
        cell, inner = self.cell, (150, self.width - 150)

        # Combs
        strips = [one.moved(left, bottom) for one in extent(device, "m1")]
        for index, strip in enumerate(strips):
            if index % 2:
                box(cell, "m1", strip.left, strip.bottom, strip.right, drain_bar)
            else:
                box(cell, "m1", strip.left, BAR, strip.right, strip.top)
        box(cell, "m1", inner[0], 0, inner[1], BAR)
        box(cell, "m1", inner[0], drain_bar, inner[1], drain_bar + BAR)

        # Gate bar
        gates = [one.moved(left, bottom) for one in extent(device, "poly")]
        for gate in gates:
            box(cell, "poly", gate.left, gate.top - 10, gate.right, gate_bar)
        start, end = gates[0].left // 10 * 10, -(-gates[-1].right // 10) * 10
        if end - start < 300:
            middle = (start + end) // 20 * 10
            start, end = middle - 150, middle + 150
        box(cell, "poly", start, gate_bar, end, gate_bar + BAR)
        count = max(1, (end - start - 140 + 180) // 340)
        pitch = (end - start - 300) // max(1, count - 1) // 10 * 10
        first = start + 70 if count > 1 else (start + end) // 20 * 10 - 80
        for index in range(count):
            x = first + index * pitch
            box(cell, "cont", x, gate_bar + 70, x + 160, gate_bar + 230)
        box(cell, "m1", inner[0], gate_bar, inner[1], gate_bar + BAR)

        # Stub columns, grouped gate, drain, source
        drain, gate, source = self.nets[:3]
        levels = {"g": (gate, gate_bar + BAR // 2), "d": (drain, drain_bar + BAR // 2),
                  "s": (source, BAR // 2)}
        groups = columns // 3
        count = max(1, round(groups * 3 * COLUMN / STUB_GROUP))
        chosen = sorted({round(index * (groups - 1) / max(1, count - 1)) for index in range(count)})
        self.terminals = []
        for group in chosen:
            for offset, role in enumerate("gds"):
                x = COLUMN // 2 + (3 * group + offset) * COLUMN
                net, y = levels[role]
                self.terminals.append((net, x, y, role))

    # rppd with its heads as terminal bars
    def _resistor(self, layout):
        device = pcell(layout, "rppd", w=self.w, l=self.l, b=0)
        self.width = 3 * COLUMN
        body = um(self.w)
        left = (self.width - body) // 2 // 10 * 10
        self.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(left, 830)))
        heads = [one.moved(left, 830) for one in extent(device, "m1")]
        self.height = 830 + um(self.l) + 610
        middle = self.width // 2
        self.terminals = [(self.nets[0], middle - 320, heads[0].center().y, "a"),
                          (self.nets[1], middle + 320, heads[-1].center().y, "b")]


# ============================================================================
# Blocks
# ============================================================================
def block(layout, name, table, ports, equal=()):
    """Rows of devices either side of one channel of M3 tracks."""
    devices = [Device(line) for line in table.strip().splitlines()]
    cell = layout.create_cell(name)
    ports = [net for net in ports.split() if net not in ("vdd", "vss")]
    for device in devices:
        device.draw(layout, name)
    rows = {row: [one for one in devices if one.row == row] for row in ("n", "p", "cap")}

    # Placement in table order
    cursor, last = {"n": 1000, "p": 1000}, 1000
    for device in devices:
        if device.row == "cap":
            continue
        device.x = max(cursor[device.row], last)
        cursor[device.row] = device.x + device.width
        last = device.x
    row_end = max(cursor.values())

    n_top = RAIL + RAIL_GAP + max(one.height for one in rows["n"])
    p_depth = RAIL + RAIL_GAP + max((one.height for one in rows["p"]), default=0)

    # Terminal positions in the block frame, before the channel is sized
    stubs = {}
    for device in rows["n"]:
        for net, x, y, role in device.terminals:
            stubs.setdefault(net, []).append(("n", device.x + x, RAIL + RAIL_GAP + y, role))
    for device in rows["p"]:
        for net, x, y, role in device.terminals:
            stubs.setdefault(net, []).append(("p", device.x + x, -(RAIL + RAIL_GAP + y), role))

    # Rail ties and capacitor columns to the right of the rows
    x = row_end + COLUMN // 2
    for rail in ("vss", "vdd"):
        if any(side == "n" and rail == "vdd" or side == "p" and rail == "vss"
               for side, *_ in stubs.get(rail, [])) or any(rail in one.nets for one in rows["cap"]):
            stubs.setdefault(rail, []).append(("tie", x, 0, "tie"))
            x += COLUMN
    rail_end = x
    for device in rows["cap"]:
        device.x = x + 800
        plus, minus = device.nets
        stubs.setdefault(plus, []).append(("top", device.x, 0, device))
        stubs.setdefault(minus, []).append(("bottom", device.x + 1500, 0, device))
        x = device.x + 1500 + 800 + 1200 + um(device.w) + 3000
    right = x

    # Channel tracks, left edge first
    channel = {}
    for net, points in stubs.items():
        wanted = [one for one in points if not (one[0] == "n" and net == "vss" or one[0] == "p" and net == "vdd")]
        if not wanted:
            continue
        xs = [one[1] for one in wanted]
        channel[net] = [min(xs), right - 150 if net in ports else max(xs)]
    if equal:
        span = [min(channel[net][0] for net in equal), max(channel[net][1] for net in equal)]
        for net in equal:
            channel[net] = list(span)
    tracks, ends = {}, []
    for net in sorted(channel, key=lambda one: channel[one][0]):
        low, high = channel[net]
        for index, end in enumerate(ends):
            if end + 600 <= low:
                ends[index], tracks[net] = high, index
                break
        else:
            tracks[net] = len(ends)
            ends.append(high)
    count = len(ends)
    first = n_top + CHANNEL_GAP
    track_y = {net: first + TRACK * index for net, index in tracks.items()}
    channel_top = first + TRACK * max(0, count - 1)
    top = channel_top + CHANNEL_GAP + p_depth if rows["p"] else channel_top + CHANNEL_GAP

    # Devices and rows
    for device in rows["n"]:
        cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(device.x, RAIL + RAIL_GAP)))
    for device in rows["p"]:
        cell.insert(db.CellInstArray(device.cell.cell_index(),
                                     db.Trans(db.Trans.M0, device.x, top - RAIL - RAIL_GAP)))
    rails = {"vss": (0, RAIL)}
    if rows["p"]:
        rails["vdd"] = (top - RAIL, top)
    for rail, (low, high) in rails.items():
        box(cell, "m1", 0, low, rail_end, high)
        pin(cell, "m1", 0, low, 1000, high, rail)
        tap = pcell(layout, "ptap1" if rail == "vss" else "ntap1", w="1u", l="1u")
        for x in range(1500, rail_end - 2500, TAP_PITCH):
            cell.insert(db.CellInstArray(tap.cell_index(), db.Trans(x, low)))
    if rows["p"]:
        edge = top - RAIL - RAIL_GAP - 520
        deepest = edge - max(one.finger for one in rows["p"])
        box(cell, "nwell", 0, deepest - 310, rail_end, top + 240)
        box(cell, "psd", 1000, deepest - 300, row_end, edge + 300)

    # Stubs and tracks
    # NMOS stubs rise on Metal2 and PMOS stubs fall on Metal4, so a column
    # that both rows use never shorts.
    for net, points in stubs.items():
        for side, x, y, role in points:
            if side == "n":
                if net == "vss" and role == "s":
                    box(cell, "m1", x - 150, RAIL - 10, x + 150, y)
                elif net == "vss":
                    via(cell, x, y, "m1", "m2")
                    via(cell, x, RAIL // 2, "m1", "m2")
                    strap(cell, "m2", x, RAIL // 2, x, y)
                else:
                    via(cell, x, y, "m1", "m2")
                    via(cell, x, track_y[net], "m2", "m3")
                    strap(cell, "m2", x, y, x, track_y[net])
            elif side == "p":
                y = top + y
                if net == "vdd" and role == "s":
                    box(cell, "m1", x - 150, y, x + 150, top - RAIL + 10)
                elif net == "vdd":
                    via(cell, x, y, "m1", "m2")
                    via(cell, x, top - RAIL // 2, "m1", "m2")
                    strap(cell, "m2", x, y, x, top - RAIL // 2)
                else:
                    via(cell, x, y, "m1", "m4")
                    via(cell, x, track_y[net], "m3", "m4")
                    strap(cell, "m4", x, y, x, track_y[net])
            elif side == "tie":
                if net == "vss":
                    via(cell, x, RAIL // 2, "m1", "m2")
                    via(cell, x, track_y[net], "m2", "m3")
                    strap(cell, "m2", x, RAIL // 2, x, track_y[net])
                else:
                    via(cell, x, top - RAIL // 2, "m1", "m4")
                    via(cell, x, track_y[net], "m3", "m4")
                    strap(cell, "m4", x, top - RAIL // 2, x, track_y[net])
    for net, y in track_y.items():
        low, high = channel[net]
        strap(cell, "m3", low, y, high, y)
        if net in ports:
            pin(cell, "m3", right - 400, y - WIRE // 2, right, y + WIRE // 2, net)

    # Metal2 over the rails
    for rail, (low, high) in rails.items():
        side = "n" if rail == "vss" else "p"
        busy = [x for one, x, _, role in stubs.get(rail, []) if one == "tie" or one == side and role != "s"]
        box(cell, "m2", 0, low, rail_end, high)
        for x in range(800, rail_end - 300, 2000):
            if all(abs(x - other) >= 500 for other in busy):
                via(cell, x, (low + high) // 2, "m1", "m2")

    # Capacitors beside the channel
    middle = (n_top + top) // 2 if rows["p"] else (n_top + channel_top) // 2
    for device in rows["cap"]:
        capacitor(layout, cell, device, middle, track_y)
    return Block(cell, {net: track_y[net] for net in ports}, right, rails, rail_end,
                 {net: ((channel[net][0] + channel[net][1]) // 2, y) for net, y in track_y.items()})


class Block:
    def __init__(self, cell, ports, right, rails, rail_end, tracks):
        self.cell, self.ports, self.right, self.rails, self.rail_end = cell, ports, right, rails, rail_end
        self.tracks = tracks


def capacitor(layout, cell, device, middle, track_y):
    """A cmim whose plates reach their tracks through M4 on its left."""
    size = um(device.w)
    plus, minus = device.nets
    mim_left = device.x + 1500 + 800 + 600
    mim_low = (middle - size // 2) // 10 * 10
    cap = pcell(layout, "cmim", w=device.w, l=device.l)
    cell.insert(db.CellInstArray(cap.cell_index(), db.Trans(mim_left, mim_low)))
    mim_high = mim_low + size

    # Top plate through TopMetal1, TopVia1 and a Metal5 island
    column = device.x
    y = min(max(track_y[plus], mim_low + 620), mim_high - 620)
    # The tab spans the MIM's height plus 20 nm, as the PCell's small plates do,
    # because a TopMetal1 edge that leaves the MIM elsewhere fails MIM.e.
    plate = extent(cap, "tm1")[0].moved(mim_left, mim_low)
    box(cell, "tm1", column - 820, mim_low - 20, plate.left + 1000, mim_high + 20)
    box(cell, "m5", column - 310, y - 310, column + 310, y + 310)
    via(cell, column, y, "m4", "tm1")
    strap(cell, "m4", column, y, column, track_y[plus])
    via(cell, column, track_y[plus], "m3", "m4")
    pads(cell, "m4", column, (y, track_y[plus]))

    # Bottom plate through a Metal5 tab
    column = device.x + 1500
    y = min(max(track_y[minus], mim_low - 290), mim_high + 290)
    box(cell, "m5", column - 310, y - 310, mim_left - 590, y + 310)
    via(cell, column, y, "m4", "m5")
    strap(cell, "m4", column, y, column, track_y[minus])
    via(cell, column, track_y[minus], "m3", "m4")
    pads(cell, "m4", column, (y, track_y[minus]))


# ============================================================================
# Core
# ============================================================================
STACK = ["attenuator", "buffer", "ring", "bias", "glitch", "edge_chain"]
SPINES = ["rf_out", "drive", "gate", "gate_b", "carrier", "run", "run_b", "ring_tune",
          "bias_p", "enable", "glitch_tune", "range", "fire_b", "line", "trigger"]
PORTS = ["trigger", "enable", "range", "ring_tune", "glitch_tune", "rf_out"]
PROBES = ["run", "run_b", "carrier", "drive", "gate", "gate_b", "line", "fire_b"]
DECAPS = 4
DECAP_SIZE = "57.7u"
SPINE_WIDTH = 800
SPINE_PITCH = 1300
SUPPLY_WIDTH = 3000
BLOCK_GAP = 3000


def core(layout, blocks):
    """Blocks stacked flush right, a spine for each joining net, decaps on top."""
    cell = layout.create_cell("outgap")
    edge = 0
    spine_x = {net: edge + 2000 + index * SPINE_PITCH for index, net in enumerate(SPINES)}
    vdd_x = edge + 2000 + len(SPINES) * SPINE_PITCH + 1500
    vss_x = vdd_x + 2000
    reach = {net: [] for net in SPINES}
    rails = {"vdd": [], "vss": []}

    # Blocks
    y = 0
    for name in STACK:
        drawn = blocks[name]
        frame = drawn.cell.bbox()
        origin = db.Point(edge - drawn.right, y - frame.bottom)
        cell.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(origin)))
        for net, port_y in drawn.ports.items():
            height = origin.y + port_y
            strap(cell, "m3", edge - 400, height, spine_x[net], height)
            via(cell, spine_x[net], height, "m3", "m4")
            reach[net].append(height)
        for rail, (low, high) in drawn.rails.items():
            low, high = origin.y + low, origin.y + high
            end = vdd_x if rail == "vdd" else vss_x
            box(cell, "m1", origin.x + drawn.rail_end - 10, low, end + 500, high)
            box(cell, "m2", origin.x + drawn.rail_end - 10, low, end + 500, high)
            supply(cell, end, low, high)
            rails[rail].append((low + high) // 2)
        if name == "attenuator":
            x, height = drawn.tracks["sw_in"]
            sw_in = (origin.x + x, origin.y + height)
        y += frame.height() + BLOCK_GAP

    # Decoupling over the supply straps
    size = um(DECAP_SIZE)
    pitch = size + 1200 + 3000 + 2300
    start = edge - DECAPS * pitch
    low_strap = y + 1000 + SUPPLY_WIDTH // 2
    high_strap = low_strap + SUPPLY_WIDTH + 1000
    middle = high_strap + SUPPLY_WIDTH // 2 + 1000 + size // 2
    for index in range(DECAPS):
        decap = Device(f"decap{index + 1} cmim {DECAP_SIZE} {DECAP_SIZE} - vdd vss")
        decap.x = start + index * pitch + 800
        capacitor(layout, cell, decap, middle, {"vdd": high_strap, "vss": low_strap})
    for rail, height in (("vss", low_strap), ("vdd", high_strap)):
        x = vss_x if rail == "vss" else vdd_x
        strap(cell, "m3", start, height, x, height, SUPPLY_WIDTH, 500)
        supply(cell, x, height - SUPPLY_WIDTH // 2, height + SUPPLY_WIDTH // 2, bottom="m3")
        rails[rail].append(height)
    top = middle + size // 2 + 1500

    # Supply straps and spines
    for rail, x in (("vdd", vdd_x), ("vss", vss_x)):
        box(cell, "m4", x - 500, min(rails[rail]) - 500, x + 500, top)
        pin(cell, "m4", x - 500, top - 1000, x + 500, top, rail)
    for net, heights in reach.items():
        x = spine_x[net]
        upper = top if net in PORTS else max(heights) + 400
        box(cell, "m4", x - SPINE_WIDTH // 2, min(heights) - 400, x + SPINE_WIDTH // 2, upper)
        if net in PORTS:
            pin(cell, "m4", x - SPINE_WIDTH // 2, top - 1000, x + SPINE_WIDTH // 2, top, net)
        else:
            label(cell, "m4", x, min(heights), net)
    label(cell, "m3", *sw_in, "xatten/sw_in")
    return cell


def supply(cell, x, low, high, bottom="m1"):
    """Cuts two wide from a rail up to a Metal4 supply strap."""
    levels = METALS[METALS.index(bottom):METALS.index("m4") + 1]
    for level in levels[1:-1]:
        box(cell, level, x - 500, low, x + 500, high)
    for level in levels[:-1]:
        cut, size = CUTS[level]
        for offset in (-250, 250):
            for height in range(low + 250, high - 200, 500):
                box(cell, cut, x + offset - size // 2, height - size // 2, x + offset + size // 2, height + size // 2)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    blocks = {name: block(layout, name, *entry) for name, entry in BLOCKS.items()}
    core(layout, blocks)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))


if __name__ == "__main__":
    main()
