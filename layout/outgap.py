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

# The kit's PCell library writes and deletes fixed file names in the temp
# folder as it loads, so builds running side by side give each load its own
import atexit  # noqa: E402
import shutil  # noqa: E402
import tempfile  # noqa: E402

tempfile.tempdir = tempfile.mkdtemp(prefix="outgap-pycells-")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "outgap.gds"

# ============================================================================
# Device tables
# ============================================================================
# One line a device, as in the block's schematic: name, type, w, l, ng, then
# the nets (drain gate source body for a MOS, plus minus for rppd and cmim).

BIAS = """
top1      rppd  1u     9u     -  vdd     top1
top2      rppd  1u     9u     -  top1    top2
top3      rppd  1u     9u     -  top2    top3
top4      rppd  1u     9u     -  top3    top4
top5      rppd  1u     9u     -  top4    top5
top6      rppd  1u     9u     -  top5    top6
top7      rppd  1u     9u     -  top6    top7
top8      rppd  1u     9u     -  top7    bias_p
bot1      rppd  1u     9u     -  bias_p  bot1
bot2      rppd  1u     9u     -  bot1    foot
foot      nmos  4u     0.13u  2  foot    enable  vss  vss
pullup    pmos  1u     0.13u  1  bias_p  enable  vdd  vdd
decouple  cmim  36.5u  36.5u  -  bias_p  vdd
"""

ATTENUATOR = """
block   cmim  25.8u  25.8u  -   sw_in  drive
switch  nmos  32u    0.13u  16  sw_in  gate    rf_out  vss
clamp   nmos  30u    0.13u  15  sw_in  gate_b  vss     vss
"""

EDGE_CHAIN = """
a1p  pmos  8u    0.13u  2    enable_b  enable    vdd  vdd
a1n  nmos  4u    0.13u  2    enable_b  enable    vss  vss
a2p  pmos  12u   0.13u  4    active    enable_b  vdd  vdd
a3p  pmos  12u   0.13u  4    active    run_b     vdd  vdd
a2n  nmos  24u   0.13u  6    active    enable_b  a1   vss
a3n  nmos  24u   0.13u  6    a1        run_b     vss  vss
h1p  pmos  16u   0.13u  4    late_b    fire_b    vdd  vdd
h1n  nmos  8u    0.13u  2    late_b    fire_b    vss  vss
h2p  pmos  36u   0.13u  9    hold_a    late_b    vdd  vdd
h2n  nmos  12u   0.13u  3    hold_a    late_b    vss  vss
f1p  pmos  16u   0.13u  4    fire_bb   fire_b    vdd  vdd
f1n  nmos  8u    0.13u  2    fire_bb   fire_b    vss  vss
l1p  pmos  2u    0.13u  1    line_b    line      vdd  vdd
l1n  nmos  2u    0.13u  1    line_b    line      vss  vss
l2p  pmos  8u    0.13u  2    line_d    line_b    vdd  vdd
l2n  nmos  4u    0.13u  2    line_d    line_b    vss  vss
e1p  pmos  8u    0.13u  2    end_b     line_d    vdd  vdd
e2p  pmos  8u    0.13u  2    end_b     gate_b    vdd  vdd
e3p  pmos  16u   0.13u  4    end_b     fire_bb   vdd  vdd
e1n  nmos  16u   0.13u  4    end_b     gate_b    e1   vss
e2n  nmos  16u   0.13u  4    e1        line_d    e2   vss
e3n  nmos  16u   0.13u  4    e2        fire_bb   vss  vss
m1p  pmos  12u   0.13u  4    end       end_b     vdd  vdd
m1n  nmos  12u   0.13u  4    end       end_b     vss  vss
m2p  pmos  28u   0.13u  7    end_d     end       vdd  vdd
m2n  nmos  9u    0.13u  3    end_d     end       vss  vss
j1p  pmos  56u   0.13u  14   hold_b    end_d     vdd  vdd
j2p  pmos  56u   0.13u  14   hold_b    active    vdd  vdd
j1n  nmos  56u   0.13u  14   hold_b    end_d     j1   vss
j2n  nmos  56u   0.13u  14   j1        active    vss  vss
g1p  pmos  288u  0.15u  90   g1        hold_b    vdd  vdd
g2p  pmos  240u  0.13u  80   go        trigger   g1   vdd
g3p  pmos  8u    0.13u  4    go        fire_b    g1   vdd
g1n  nmos  81u   0.13u  27   go        trigger   g2   vss
g2n  nmos  81u   0.13u  27   g2        hold_a    vss  vss
g3n  nmos  64u   0.13u  32   go        hold_b    vss  vss
b1p  pmos  144u  0.13u  48   run_b     go        vdd  vdd
b1n  nmos  84u   0.13u  42   run_b     go        vss  vss
k1p  pmos  144u  0.15u  48   k1        hold_b    vdd  vdd
k2p  pmos  120u  0.13u  40   go_run    trigger   k1   vdd
k3p  pmos  2u    0.13u  1    go_run    fire_b    k1   vdd
k1n  nmos  32u   0.13u  4    go_run    trigger   k2   vss
k2n  nmos  32u   0.13u  4    k2        hold_a    vss  vss
k3n  nmos  32u   0.13u  4    go_run    hold_b    vss  vss
c1p  pmos  24u   0.13u  6    run_i     go_run    vdd  vdd
c1n  nmos  12u   0.13u  3    run_i     go_run    vss  vss
c2p  pmos  16u   0.13u  8    run       run_i     vdd  vdd
c2n  nmos  8u    0.13u  4    run       run_i     vss  vss
t1p  pmos  2u    0.13u  1    trig_b    trigger   vdd  vdd
t1n  nmos  1u    0.13u  1    trig_b    trigger   vss  vss
n1p  pmos  2u    0.13u  1    fire_a    trig_b    vdd  vdd
n2p  pmos  2u    0.13u  1    fire_a    active    vdd  vdd
n1n  nmos  2u    0.13u  1    fire_a    trig_b    n1   vss
n2n  nmos  2u    0.13u  1    n1        active    vss  vss
d1p  pmos  2u    0.13u  1    fire_c    fire_a    vdd  vdd
d1n  nmos  1u    0.13u  1    fire_c    fire_a    vss  vss
rp   pmos  7u    0.5u   1    fire_r    fire_c    vdd  vdd
rn   nmos  0.85u 0.5u   1    fire_r    fire_c    vss  vss
rc   cmim  1.7u  1.7u   -    fire_r    vss
d3p  pmos  4u    0.13u  2    fire_s    fire_r    vdd  vdd
d3n  nmos  2u    0.13u  1    fire_s    fire_r    vss  vss
d4p  pmos  16u   0.13u  8    fire_b    fire_s    vdd  vdd
d4n  nmos  8u    0.13u  4    fire_b    fire_s    vss  vss
"""

GLITCH = """
p1s  pmos  32u   0.13u  8   p1       bias_p       vdd  vdd
p1   pmos  4u    0.13u  2   s1       fire_b       p1   vdd
n1   nmos  1u    0.13u  1   s1       fire_b       vss  vss
p2s  pmos  16u   0.13u  4   p2       bias_p       vdd  vdd
p2   pmos  4u    0.13u  2   s2       s1           p2   vdd
n2   nmos  4u    0.13u  2   s2       s1           n2   vss
n2s  nmos  2.28u 1u     1   n2       glitch_tune  vss  vss
cr   cmim  4.8u  4.8u   -   s2       r2
nr   nmos  1u    0.13u  1   r2       range        vss  vss
hs2  nmos  0.3u  0.13u  1   vdd      bias_p       s2   vss
p3s  pmos  48u   0.13u  12  p3       bias_p       vdd  vdd
p3   pmos  12u   0.13u  4   line     s2           p3   vdd
n3   nmos  1u    0.13u  1   line     s2           vss  vss
q1s  pmos  13.6u 0.13u  16  q1       bias_p       vdd  vdd
q1   pmos  13.6u 0.13u  16  q2       fire_b       q1   vdd
q2   pmos  24u   0.13u  16  gate     line         q2   vdd
q3   nmos  3u    0.13u  2   gate     fire_b       q3   vss
q4   nmos  3u    0.13u  2   gate     line         q3   vss
q3s  nmos  8u    0.13u  4   q3       vdd          vss  vss
w1p  pmos  8u    0.13u  4   fire     fire_b       vdd  vdd
w1n  nmos  4u    0.13u  2   fire     fire_b       vss  vss
w2p  pmos  8u    0.13u  4   line_b   line         vdd  vdd
w2n  nmos  16u   0.13u  4   line_b   line         vss  vss
c1p  pmos  48u   0.13u  12  gate_b   line_b       vdd  vdd
c2p  pmos  16u   0.13u  4   gate_b   fire         vdd  vdd
c1n  nmos  4u    0.13u  2   gate_b   fire         cb   vss
c2n  nmos  4u    0.13u  2   cb       line_b       vss  vss
"""

RING = """
dtune  cmim  57.7u  57.7u  -    ring_tune  vss
ps1    pmos  1536u  0.13u  512  pq1        bias_p     vdd  vdd
pi1    pmos  48u    0.13u  24   n1         carrier    pq1  vdd
ni1    nmos  20u    0.13u  10   n1         carrier    ns1  vss
ns1    nmos  68u    0.13u  34   ns1        ring_tune  vss  vss
ps2    pmos  1536u  0.13u  512  pq2        bias_p     vdd  vdd
pi2    pmos  48u    0.13u  24   n2         n1         pq2  vdd
ni2    nmos  20u    0.13u  10   n2         n1         ns2  vss
ns2    nmos  68u    0.13u  34   ns2        ring_tune  vss  vss
ps3    pmos  1536u  0.13u  512  pq3        bias_p     vdd  vdd
pw3    pmos  168u   0.13u  56   pw3        run_b      pq3  vdd
pi3    pmos  48u    0.13u  24   carrier    n2         pw3  vdd
ni3    nmos  20u    0.13u  10   carrier    n2         ns3  vss
ns3    nmos  68u    0.13u  34   ns3        ring_tune  vss  vss
rn3    nmos  6u     0.13u  3    carrier    run_b      vss  vss
"""

BUFFER = """
ip  pmos  16u  0.13u  8   mid    carrier  vdd  vdd
in  nmos  8u   0.13u  4   mid    carrier  vss  vss
up  pmos  36u  0.13u  18  drive  mid      vdd  vdd
dn  nmos  12u  0.13u  6   drive  mid      vss  vss
"""

PORTS = {
    "edge_chain": "trigger enable line gate_b fire_b run run_b active vdd vss",
    "glitch":     "fire_b glitch_tune range bias_p gate gate_b line vdd vss",
    "ring":       "run run_b ring_tune bias_p carrier vdd vss",
    "buffer":     "carrier drive vdd vss",
    "attenuator": "drive gate gate_b rf_out vss",
    "bias":       "enable bias_p vdd vss",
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

WIRE = 200            # M2 to M5 signal width
COLUMN = 640          # stub pitch, so 390 nm pads keep their spacing
RISER = 640           # pitch of the vertical Metal4 risers
TRACK = 440           # channel track pitch
BAR = 300             # M1 terminal bar height
RAIL = 1000           # rail and tap height
RAIL_GAP = 300        # rail to the first terminal bar
RAIL_SPACE = 1400     # vdd rail beside a vss rail
CHANNEL_GAP = 700     # row edge to the nearest track
TAP_PITCH = 6000
STUB_GROUP = 5000     # one stub a terminal about every 5 um on wide devices
STRAP = 1600          # block supply strap width
PAD_LENGTH = 28000    # n1 and n2 track beyond the carrier's, for its hop to the buffer


def um(text):
    return round(float(text.rstrip("u")) * 1000)


def microns(value):
    return f"{value / 1000:g}u"


# ============================================================================
# Drawing helpers
# ============================================================================
def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(
        db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def strap(cell, layer, x0, y0, x1, y1, width=WIRE, end=150):
    """Straight wire reaching past both ends"""
    half = width // 2
    if y0 == y1:
        box(cell, layer, min(x0, x1) - end, y0 - half, max(x0, x1) + end, y0 + half)
    else:
        box(cell, layer, x0 - half, min(y0, y1) - end, x0 + half, max(y0, y1) + end)


def via(cell, x, y, bottom, top):
    """Via stack with pads between"""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for level in levels[1:-1]:
        half = PAD[level] // 2
        box(cell, level, x - half, y - half, x + half, y + half)
    for level in levels[:-1]:
        cut, size = CUTS[level]
        box(cell, cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def cuts(cell, level, x0, y0, x1, y1):
    """Cut array filling a box"""
    cut, size = CUTS[level]
    pitch = size + 290 if level != "m5" else size + 420
    margin = 100 if level != "m5" else 450
    columns = max(1, (x1 - x0 - 2 * margin + 290) // pitch)
    rows = max(1, (y1 - y0 - 2 * margin + 290) // pitch)
    left = (x0 + x1) // 2 - ((columns - 1) * pitch + size) // 2
    bottom = (y0 + y1) // 2 - ((rows - 1) * pitch + size) // 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(cell, cut, x, y, x + size, y + size)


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
DRAWN = {}


class Device:
    """Table line drawn upright"""

    def __init__(self, line):
        words = line.split()
        self.name, self.kind, self.w, self.l, fingers = words[:5]
        self.nets = words[5:]
        self.ng = 1 if fingers == "-" else int(fingers)
        self.row = "p" if self.kind == "pmos" else "cap" if self.kind == "cmim" else "n"
        self.x = 0
        self.single = False
        self.spacing = STUB_GROUP
        if self.kind in ("nmos", "pmos") and self.nets[3] != ("vdd" if self.row == "p" else "vss"):
            raise ValueError(f"{self.name}: every NMOS body is vss and every PMOS body vdd")

    def split(self, parts):
        """Equal parallel parts"""
        if self.ng % parts:
            raise ValueError(f"{self.name}: {self.ng} fingers in {parts} parts")
        width = microns(um(self.w) // parts)
        fingers = self.ng // parts
        return [Device(f"{self.name}_{index} {self.kind} {width} {self.l} {fingers} {' '.join(self.nets)}")
                for index in range(parts)]

    def draw(self, layout):
        key = (self.kind, self.w, self.l, self.ng, self.single, self.spacing)
        if key not in DRAWN:
            name = f"{self.kind}_{self.w}_{self.l}_{self.ng}{'_single' if self.single else ''}"
            name += "_sparse" if self.spacing != STUB_GROUP else ""
            self.cell = layout.create_cell(name.replace(".", "p"))
            if self.kind == "rppd":
                self._resistor(layout)
            elif self.kind in ("nmos", "pmos"):
                self._transistor(layout)
            DRAWN[key] = (self.cell, self.width, self.height, self.finger, self.roles)
        self.cell, self.width, self.height, self.finger, self.roles = DRAWN[key]
        nets = dict(zip("ab" if self.kind == "rppd" else "dgs", self.nets))
        self.terminals = [(nets[role], x, y, role) for role, x, y in self.roles]

    # MOS with combs and gate bar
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

        # Stub columns
        levels = {"g": gate_bar + BAR // 2, "d": drain_bar + BAR // 2, "s": BAR // 2}
        groups = columns // 3
        count = max(1, round(groups * 3 * COLUMN / self.spacing))
        chosen = sorted({round(index * (groups - 1) / max(1, count - 1)) for index in range(count)})
        if self.single:
            chosen = [(groups - 1) // 2]
        self.roles = []
        for group in chosen:
            for offset, role in enumerate("gds"):
                self.roles.append((role, COLUMN // 2 + (3 * group + offset) * COLUMN, levels[role]))

    # rppd with head terminals
    def _resistor(self, layout):
        device = pcell(layout, "rppd", w=self.w, l=self.l, b=0)
        self.width = 3 * COLUMN
        body = um(self.w)
        left = (self.width - body) // 2 // 10 * 10
        self.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(left, 830)))
        heads = [one.moved(left, 830) for one in extent(device, "m1")]
        self.height = 830 + um(self.l) + 610
        self.finger = 0
        middle = self.width // 2
        self.roles = [("a", middle - 320, heads[0].center().y), ("b", middle + 320, heads[-1].center().y)]


def table(text):
    return {one.name: one for one in (Device(line) for line in text.strip().splitlines())}


def pack(layout, devices):
    x = 0
    for device in devices:
        device.draw(layout)
        device.x = x
        x += device.width
    return devices


def named(layout, parts, names):
    return pack(layout, [parts[name] for name in names.split()])


def feed(layout, parts, lower, upper, gap=4 * COLUMN):
    """Two rows with an open column at each "|net" mark"""
    devices, marks = [[], []], [{}, {}]
    for side, text in enumerate((lower, upper)):
        for token in text.split():
            if token.startswith("|"):
                marks[side][token[1:]] = len(devices[side])
            else:
                parts[token].draw(layout)
                devices[side].append(parts[token])
    x, index, stubs = [0, 0], [0, 0], {}
    for net in [one for one in marks[0] if one in marks[1]] + [None]:
        for side in (0, 1):
            stop = marks[side][net] if net else len(devices[side])
            while index[side] < stop:
                device = devices[side][index[side]]
                device.x = x[side]
                x[side] += device.width
                index[side] += 1
        if net:
            stubs[net] = max(x) + gap // 2
            x = [max(x) + gap] * 2
    return devices[0], devices[1], stubs


# ============================================================================
# Row pairs
# ============================================================================
class Pair:
    """Upper row mirrored over the channel"""

    def __init__(self, lower=(), upper=(), kinds="np", lines=(), pitch=TRACK, caps=(), tall=0):
        self.lower, self.upper, self.kinds, self.tall = list(lower), list(upper), kinds, tall
        self.rails = tuple("vss" if kind == "n" else "vdd" for kind in kinds)
        self.lines, self.pitch, self.caps = [list(one) for one in lines], pitch, list(caps)


class Block:
    def __init__(self, cell, ports, tracks, rails):
        self.cell, self.ports, self.tracks, self.rails = cell, ports, tracks, rails
        self.box = cell.bbox()


def rows(layout, name, pairs, ports, risers=None, equal=(), straps="left", over=False, pad=None):
    """Stacked row pairs joined by risers"""
    cell = layout.create_cell(name)
    ports = [net for net in ports.split() if net not in ("vdd", "vss")]
    risers = dict(risers or {})
    for pair in pairs:
        for device in pair.lower + pair.upper:
            device.draw(layout)

    # Terminals in each pair's frame
    row_end = max(device.x + device.width for pair in pairs for device in pair.lower + pair.upper)
    row_start = min(device.x for pair in pairs for device in pair.lower + pair.upper)
    for pair in pairs:
        pair.low_height = max((one.height for one in pair.lower), default=0)
        pair.up_height = max((one.height for one in pair.upper), default=0)
        pair.stubs = {}
        for side, devices in (("lower", pair.lower), ("upper", pair.upper)):
            for device in devices:
                for net, x, y, role in device.terminals:
                    pair.stubs.setdefault(net, []).append((side, device.x + x, y, role))
        for device in pair.caps:
            plus, minus = device.nets
            pair.stubs.setdefault(plus, []).append(("top", device.x, 0, device))
            pair.stubs.setdefault(minus, []).append(("bottom", device.x + 1500, 0, device))
        pair.wanted = {}
        for net, points in pair.stubs.items():
            wanted = [one for one in points if not (one[0] == "lower" and net == pair.rails[0]
                                                    or one[0] == "upper" and net == pair.rails[1])]
            if wanted:
                pair.wanted[net] = wanted

    # Rail ties right of the rows
    ties = 0
    for pair in pairs:
        pair.ties = {}
        for rail in ("vss", "vdd"):
            if rail in pair.wanted:
                if rail not in pair.rails:
                    raise ValueError(f"{name}: {rail} wanted in a pair without its rail")
                pair.ties[rail] = row_end + COLUMN // 2 + len(pair.ties) * COLUMN
                pair.wanted[rail].append(("tie", pair.ties[rail], 0, "tie"))
        ties = max(ties, len(pair.ties))

    # Risers and capacitor columns
    counts = {}
    for pair in pairs:
        for net in pair.wanted:
            counts[net] = counts.get(net, 0) + 1
    x = row_end + ties * COLUMN + RISER // 2
    for net in sorted(counts, key=lambda one: (one not in ports, one)):
        if net in ("vdd", "vss") or net in risers or (counts[net] == 1 and net not in ports):
            continue
        risers[net] = x
        x += RISER
    right = max([x] + [value + RISER for value in risers.values()])
    edge = min([row_start] + list(risers.values()))
    for pair in pairs:
        for device in pair.caps:
            if getattr(device, "at", None) is not None:
                device.x = device.at
                continue
            if over:
                device.x = edge - 2300
                edge = device.x - 1000
                continue
            device.x = right + 800
            right = device.x + 1500 + 800 + 1200 + um(device.w) + 1000

    # Channels
    for pair in pairs:
        spans = {}
        for net, points in pair.wanted.items():
            xs = [one[3].x + (1500 if one[0] == "bottom" else 0) if one[0] in ("top", "bottom") else one[1]
                  for one in points]
            if net in risers:
                xs.append(risers[net])
            spans[net] = [min(xs), max(xs)]
        present = [net for net in equal if net in spans]
        if present:
            length = max(spans[net][1] - spans[net][0] for net in present)
            for net in present:
                spans[net][1] = spans[net][0] + length
        if pad:
            names, extra, low, high = pad
            for net in names:
                if net in spans:
                    stop = min(high, spans[net][1] + extra)
                    spans[net] = [max(low, spans[net][0] - (extra - (stop - spans[net][1]))), stop]
        pair.spans = spans
        line_of, ends = {}, []
        for index, group in enumerate(pair.lines):
            for net in group:
                line_of[net] = index
            ends.append(max([spans[net][1] for net in group if net in spans], default=0))
        fixed = len(ends)
        for net in sorted(spans, key=lambda one: spans[one][0]):
            if net in line_of:
                continue
            low, high = spans[net]
            for index in range(fixed, len(ends)):
                if ends[index] + 600 <= low:
                    ends[index], line_of[net] = high, index
                    break
            else:
                line_of[net] = len(ends)
                ends.append(high)
        pair.line_of, pair.count = line_of, len(ends)

    # Vertical stacking
    base = 0
    for index, pair in enumerate(pairs):
        if index:
            previous = pairs[index - 1]
            base = previous.top - RAIL if previous.rails[1] == pair.rails[0] else previous.top + RAIL_SPACE
        pair.base = base
        pair.low_y = base + RAIL + RAIL_GAP
        first = pair.low_y + pair.low_height + CHANNEL_GAP if pair.lower else base + RAIL + CHANNEL_GAP
        pitches = [pair.pitch if index < len(pair.lines) else TRACK for index in range(pair.count)]
        pair.track_y = {}
        heights = [first]
        for pitch in pitches[:-1]:
            heights.append(heights[-1] + pitch)
        for net, line in pair.line_of.items():
            pair.track_y[net] = heights[line]
        last = heights[-1] if pair.count else first - CHANNEL_GAP
        pair.up_y = last + CHANNEL_GAP + pair.up_height if pair.upper else last + CHANNEL_GAP - RAIL_GAP
        pair.top = pair.up_y + RAIL_GAP + RAIL
        if pair.top - pair.base < pair.tall:
            pair.up_y += pair.tall - (pair.top - pair.base)
            pair.top = pair.base + pair.tall

    # Rails and supply straps
    present = [net for net in ("vss", "vdd") if any(net in pair.rails for pair in pairs)]
    if straps == "left":
        x = edge - COLUMN - STRAP // 2
        straps = [(net, x - index * (STRAP + 800)) for index, net in enumerate(present)]
    elif straps == "right":
        reach = max([right] + [one.x + 2900 + um(one.w) + 2000 for pair in pairs for one in pair.caps if over])
        x = reach + 200 + STRAP // 2
        straps = [(net, x + index * (STRAP + 800)) for index, net in enumerate(present)]
    rail_left = min([edge - COLUMN] + [x - STRAP // 2 - 200 for _, x in straps])
    rail_right = max([right] + [x + STRAP // 2 + 200 for _, x in straps])
    rails = []
    for pair in pairs:
        for rail, low in ((pair.rails[0], pair.base), (pair.rails[1], pair.top - RAIL)):
            if (rail, low) not in rails:
                rails.append((rail, low))
    for rail, low in rails:
        box(cell, "m1", rail_left, low, rail_right, low + RAIL)
        box(cell, "m2", rail_left, low, rail_right, low + RAIL)
        tap = pcell(layout, "ptap1" if rail == "vss" else "ntap1", w="1u", l="1u")
        for x in range(row_start + 500, rail_right - 1500, TAP_PITCH):
            cell.insert(db.CellInstArray(tap.cell_index(), db.Trans(x, low)))
    for net, x in straps:
        ys = [low for rail, low in rails if rail == net]
        box(cell, "m3", x - STRAP // 2, min(low for _, low in rails), x + STRAP // 2,
            max(low for _, low in rails) + RAIL)
        for low in ys:
            cuts(cell, "m2", x - STRAP // 2, low, x + STRAP // 2, low + RAIL)
    top_rail = max(low for _, low in rails) + RAIL
    for net in present:
        if not any(net == other for other, _ in straps):
            low = min(low for rail, low in rails if rail == net)
            pin(cell, "m1", rail_left, low, rail_left + 1000, low + RAIL, net)
    for net, x in straps:
        if not any(net == other for other, _ in straps[:straps.index((net, x))]):
            pin(cell, "m3", x - STRAP // 2, top_rail - RAIL, x + STRAP // 2, top_rail, net)

    # Wells
    for pair in pairs:
        for side, kind in zip(("lower", "upper"), pair.kinds):
            devices = pair.lower if side == "lower" else pair.upper
            if kind != "p" or not devices:
                continue
            finger = max(one.finger for one in devices)
            # The well reaches 0.6 um past the vdd rail, so the buried layer the
            # deck derives from it covers the well taps' own and leaves no sliver (NBL.a).
            if side == "lower":
                low, high = pair.base - 600, pair.low_y + BAR + 220 + finger + 310
                if pair.kinds[1] == "p":
                    high = pair.top + 600
            else:
                low, high = pair.up_y - BAR - 220 - finger - 310, pair.top + 600
                if pair.kinds[0] == "p":
                    low = pair.base - 600
            box(cell, "nwell", rail_left, low, rail_right, high)
            edge_low = pair.low_y + BAR + 220 if side == "lower" else pair.up_y - BAR - 220 - finger
            xs = [one.x for one in devices] + [one.x + one.width for one in devices]
            box(cell, "psd", min(xs) + 200, edge_low - 300, max(xs) - 200, edge_low + finger + 300)

    # Devices, stubs and tracks
    # Lower-row stubs rise on Metal2 and upper-row stubs fall on Metal4, so a
    # column that both rows use never shorts.
    busy = {}
    for pair in pairs:
        for device in pair.lower:
            cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(device.x, pair.low_y)))
        for device in pair.upper:
            cell.insert(db.CellInstArray(device.cell.cell_index(),
                                         db.Trans(db.Trans.M0, device.x, pair.up_y)))
        low_rail, high_rail = pair.base + RAIL // 2, pair.top - RAIL // 2
        for net, points in pair.stubs.items():
            for side, x, y, role in points:
                if side == "lower":
                    y = pair.low_y + y
                    if net == pair.rails[0] and role == "s":
                        box(cell, "m1", x - 150, pair.base + RAIL - 10, x + 150, y)
                    elif net == pair.rails[0]:
                        via(cell, x, y, "m1", "m2")
                        via(cell, x, low_rail, "m1", "m2")
                        strap(cell, "m2", x, low_rail, x, y)
                        busy.setdefault(pair.base, []).append(x)
                    else:
                        via(cell, x, y, "m1", "m2")
                        via(cell, x, pair.track_y[net], "m2", "m3")
                        strap(cell, "m2", x, y, x, pair.track_y[net])
                elif side == "upper":
                    y = pair.up_y - y
                    if net == pair.rails[1] and role == "s":
                        box(cell, "m1", x - 150, y, x + 150, pair.top - RAIL + 10)
                    elif net == pair.rails[1]:
                        via(cell, x, y, "m1", "m2")
                        via(cell, x, high_rail, "m1", "m2")
                        strap(cell, "m2", x, y, x, high_rail)
                        busy.setdefault(pair.top - RAIL, []).append(x)
                    else:
                        via(cell, x, y, "m1", "m4")
                        via(cell, x, pair.track_y[net], "m3", "m4")
                        strap(cell, "m4", x, y, x, pair.track_y[net])
        for rail, x in pair.ties.items():
            y = pair.track_y[rail]
            if rail == pair.rails[0]:
                via(cell, x, low_rail, "m1", "m2")
                via(cell, x, y, "m2", "m3")
                strap(cell, "m2", x, low_rail, x, y)
                busy.setdefault(pair.base, []).append(x)
            else:
                via(cell, x, high_rail, "m1", "m4")
                via(cell, x, y, "m3", "m4")
                strap(cell, "m4", x, high_rail, x, y)
                busy.setdefault(pair.top - RAIL, []).append(x)
        for net, y in pair.track_y.items():
            low, high = pair.spans[net]
            strap(cell, "m3", low, y, high, y)
            if net in risers:
                via(cell, risers[net], y, "m3", "m4")

    # Metal2 rail vias
    for rail, low in rails:
        for x in range(rail_left + 400, rail_right - 300, 2000):
            if all(abs(x - other) >= 500 for other in busy.get(low, [])):
                via(cell, x, low + RAIL // 2, "m1", "m2")

    # Risers and ports
    exits = {}
    for net, x in risers.items():
        ys = [pair.track_y[net] for pair in pairs if net in pair.track_y]
        low, high = min(ys), max(ys)
        if net in ports and high - low < 1200:
            low, high = (low + high) // 2 - 600, (low + high) // 2 + 600
        strap(cell, "m4", x, low, x, high)
        exits[net] = (x, low, high)
        if net in ports:
            pin(cell, "m4", x - WIRE // 2, high - 400, x + WIRE // 2, high, net)

    # Capacitors beside the rows
    caps = []
    for pair in pairs:
        middle = (pairs[0].base + pairs[-1].top) // 2 if over else (pair.base + pair.top) // 2
        for device in pair.caps:
            if getattr(device, "top", False):
                middle = pairs[-1].top - 1500 - um(device.w) // 2
            caps.append(capacitor(layout, cell, device, middle, pair.track_y))

    tracks, levels = {}, {}
    for pair in pairs:
        for net, y in pair.track_y.items():
            tracks.setdefault(net, ((pair.spans[net][0] + pair.spans[net][1]) // 2, y))
            levels.setdefault(net, []).append(y)
    drawn = Block(cell, exits, tracks, rails)
    drawn.avoid = [(x - 600, x + 600) for x in risers.values()]
    drawn.avoid += [(x - 600, x + 600) for pair in pairs for x in pair.ties.values()]
    drawn.avoid += [(x - STRAP // 2 - 400, x + STRAP // 2 + 400) for _, x in straps]
    drawn.avoid += [(one.x - 1500, one.x + 4500 + um(one.w)) for pair in pairs for one in pair.caps]
    drawn.span = (rail_left, rail_right)
    drawn.straps = list(straps)
    drawn.levels = levels
    drawn.caps = caps
    return drawn


def capacitor(layout, cell, device, middle, track_y):
    """MIM tapped on its left"""
    size = um(device.w)
    plus, minus = device.nets
    mim_left = device.x + 1500 + 800 + 600
    mim_low = (middle - size // 2) // 10 * 10
    cap = pcell(layout, "cmim", w=device.w, l=device.l)
    cell.insert(db.CellInstArray(cap.cell_index(), db.Trans(mim_left, mim_low)))
    mim_high = mim_low + size

    # Top plate tab
    column = device.x
    y = min(max(track_y[plus], mim_low + 620), mim_high - 620)
    # The tab spans the MIM's height plus 20 nm, because a TopMetal1 edge that
    # leaves the MIM elsewhere fails MIM.e. It covers a small plate whole, since
    # a sliver of plate beside it fails TM1.a.
    plate = extent(cap, "tm1")[0].moved(mim_left, mim_low)
    reach = plate.right if plate.height() < 3000 else plate.left + 1000
    box(cell, "tm1", column - 820, mim_low - 20, reach, mim_high + 20)
    box(cell, "m5", column - 310, y - 310, column + 310, y + 310)
    via(cell, column, y, "m4", "tm1")
    strap(cell, "m4", column, y, column, track_y[plus])
    via(cell, column, track_y[plus], "m3", "m4")
    pads(cell, "m4", column, (y, track_y[plus]))

    # Bottom plate tab
    column = device.x + 1500
    y = min(max(track_y[minus], mim_low - 290), mim_high + 290)
    box(cell, "m5", column - 310, y - 310, mim_left - 590, y + 310)
    via(cell, column, y, "m4", "m5")
    strap(cell, "m4", column, y, column, track_y[minus])
    via(cell, column, track_y[minus], "m3", "m4")
    pads(cell, "m4", column, (y, track_y[minus]))
    return db.Box(device.x - 1200, mim_low - 1000, mim_left + size + 1000, mim_high + 1000)


# ============================================================================
# Blocks
# ============================================================================
def ring(layout):
    parts = table(RING)
    stages = {stage: {"ps": parts[f"ps{stage}"].split(16), "pi": parts[f"pi{stage}"],
                      "ni": parts[f"ni{stage}"], "ns": parts[f"ns{stage}"].split(2)} for stage in (1, 2, 3)}
    switch = parts["pw3"].split(8)
    reset = parts["rn3"]
    for device in switch + [reset] + [one for stage in stages.values() for one in stage["ps"] + stage["ns"]]:
        device.draw(layout)

    # Columns 2, 1, 3 and the switch
    column = stages[1]["ps"][0].width
    gap = 4 * RISER
    stage_x = {2: 0, 1: column + gap, 3: 2 * (column + gap)}
    switch_x = 3 * (column + gap)
    right = switch_x + switch[0].width
    risers = {"pq2": -RISER, "ns2": -2 * RISER, "ring_tune": -3 * RISER, "bias_p": -4 * RISER,
              "pq1": stage_x[1] - RISER, "ns1": stage_x[1] - 2 * RISER, "ns3": stage_x[3] - RISER,
              "pw3": switch_x - RISER, "pq3": switch_x - 2 * RISER,
              "carrier": right + RISER, "run_b": right + 2 * RISER}

    # Starve rows, a part of every stage and of the switch in each
    starves = []
    for row in range(8):
        lower, upper = [], []
        for devices, x in [(stages[stage]["ps"], stage_x[stage]) for stage in (1, 2, 3)]:
            for device, side in zip(devices[2 * row:2 * row + 2], (lower, upper)):
                device.x = x
                side.append(device)
        switch[row].x = switch_x
        lower.append(switch[row])
        starves.append(Pair(lower, upper, "pp"))

    # Inverters under their columns
    for stage, devices in stages.items():
        for name in ("pi", "ni"):
            device = devices[name]
            device.single = True
            device.draw(layout)
            device.x = stage_x[stage] + (column - device.width) // 2 // 10 * 10
    reset.x = stages[3]["ni"].x + stages[3]["ni"].width
    core = Pair([stages[stage]["ni"] for stage in (1, 2, 3)] + [reset], [stages[stage]["pi"] for stage in (1, 2, 3)],
                "np", lines=(["run_b"], ["ns1", "ns2", "ns3"], ["n1"], ["n2"], ["carrier"], ["pq1", "pq2", "pw3"]),
                pitch=1300)

    # Tune starves, two parts under each column
    lower, upper = [], []
    for stage in (1, 2, 3):
        for device, side in zip(stages[stage]["ns"], (lower, upper)):
            device.x = stage_x[stage] + (column - device.width) // 2 // 10 * 10
            side.append(device)
    tune = Pair(lower, upper, "nn", caps=[parts["dtune"]])

    # Tune decoupling over the upper starve rows, clear of the core's tracks
    parts["dtune"].at = -4 * RISER - 2300
    parts["dtune"].top = True

    # n1 and n2 run longer than their own span, so the three stage nodes carry
    # alike wire with the carrier's hop to the buffer counted.
    straps = [("vss", -11 * RISER - 800), ("vdd", -11 * RISER - 800 - STRAP - 800)]
    drawn = rows(layout, "ring", [tune, core] + starves, PORTS["ring"], risers, equal=("n1", "n2", "carrier"),
                 straps=straps, pad=(("n1", "n2"), PAD_LENGTH, -2 * RISER, right + RISER))
    drawn.core = core
    drawn.supply = [("vdd", stage_x[2] + column // 2), ("vss", stage_x[1] + column // 2),
                    ("vdd", stage_x[3] + column // 2), ("vss", switch_x + switch[0].width // 2)]
    drawn.decap_x = stage_x[3] + column - um(DECAP)
    return drawn


def edge_chain(layout):
    parts = table(EDGE_CHAIN)
    for name in ("b1p", "b1n"):
        parts[name].spacing = 2 * STUB_GROUP

    # Window logic over the glitch
    lower, upper, stubs = feed(
        layout, parts,
        "|gate_b m2n m1n e3n e2n e1n l2n l1n |line h2n h1n f1n |fire_b d4n d3n rn d1n n2n n1n t1n",
        "|gate_b m2p m1p e3p e2p e1p l2p l1p |line h2p h1p g3p k3p f1p |fire_b d4p d3p rp d1p n2p n1p t1p")
    window = Pair(lower, upper, "np", caps=[parts["rc"]], lines=(["fire_b"],), pitch=1000)

    # Hold, go and run_b stages
    pairs = [
        window,
        Pair(named(layout, parts, "c2p c1p k1p k2p j1p j2p"), named(layout, parts, "c2n c1n k3n k1n k2n j1n j2n"),
             "pn"),
        Pair(named(layout, parts, "g1n g2n g3n"), named(layout, parts, "g1p"), "np"),
        Pair(named(layout, parts, "g2p"), [], "pn"),
        Pair(named(layout, parts, "a3n a2n a1n b1n"), named(layout, parts, "a3p a2p a1p b1p"), "np"),
    ]
    end = max(one.x + one.width for pair in pairs[1:] for one in pair.lower + pair.upper)
    shift = end - max(one.x + one.width for one in window.lower + window.upper)
    for device in window.lower + window.upper:
        device.x += shift
    risers = {"run_b": -3 * RISER, "run": -2 * RISER, "active": -RISER}
    risers.update({net: x + shift for net, x in stubs.items()})
    return rows(layout, "edge_chain", pairs, PORTS["edge_chain"], risers, straps="right")


def glitch(layout):
    parts = table(GLITCH)

    # Clamp drive and NOR
    lower, upper, stubs = feed(layout, parts, "c2p c1p w2p |gate q2 q1 q1s |fire_b |line w1p",
                               "c2n c1n w2n |gate q4 q3 q3s |fire_b |line w1n")
    logic = Pair(lower, upper, "pn")

    # Delay line and range capacitor
    below, above = named(layout, parts, "n2s n2 nr hs2 n3 n1"), named(layout, parts, "p2s p2 p3s p3 p1s p1")

    # The output and first stages sit under their PMOS, so fire_b and line stay short
    parts["n3"].x, parts["n1"].x = parts["p3"].x, parts["p1"].x
    shift = stubs["fire_b"] - COLUMN - max(one.x + one.width for one in below + above)
    for device in below + above:
        device.x += shift
    parts["cr"].at = shift - 2000
    delay = Pair(below, above, "np", caps=[parts["cr"]])
    stubs.update({"gate_b": -RISER, "bias_p": -2 * RISER})
    return rows(layout, "glitch", [delay, logic], PORTS["glitch"], stubs, straps="right")


def bias(layout):
    parts = table(BIAS)
    lower = named(layout, parts, "top1 top2 bot1 top3 top4 top5 top6 bot2 top7 top8 foot")
    pair = Pair(lower, named(layout, parts, "pullup"), "np", caps=[parts["decouple"]])
    return rows(layout, "bias", [pair], PORTS["bias"], {"bias_p": -RISER, "enable": -2 * RISER},
                straps="right", over=True)


def buffer(layout, core):
    parts = table(BUFFER)
    parts["ip"].single = parts["in"].single = True
    pair = Pair(named(layout, parts, "in dn"), named(layout, parts, "ip up"), "np",
                lines=(["drive"], ["mid"], [], [], ["carrier"], []), pitch=core.pitch, tall=core.top - core.base)
    return rows(layout, "buffer", [pair], PORTS["buffer"], {"carrier": -RISER}, straps=())


def attenuator(layout, drive_y):
    parts = table(ATTENUATOR)
    column = -2 * RISER
    pair = Pair(named(layout, parts, "clamp"), named(layout, parts, "switch"), "nn")
    drawn = rows(layout, "attenuator", [pair], PORTS["attenuator"], {"sw_in": column}, straps="right")
    cell = drawn.cell

    # DC block top plate
    block = parts["block"]
    size = um(block.w)
    track = pair.track_y["sw_in"]
    mim_left = column - 1500 - size
    mim_low, mim_high = pair.base, pair.base + size
    cap = pcell(layout, "cmim", w=block.w, l=block.l)
    cell.insert(db.CellInstArray(cap.cell_index(), db.Trans(mim_left, mim_low)))
    plate = extent(cap, "tm1")[0].moved(mim_left, mim_low)
    box(cell, "tm1", plate.right - 1000, mim_low - 20, column + 820, mim_high + 20)
    box(cell, "m5", column - 310, track - 310, column + 310, track + 310)
    via(cell, column, track, "m4", "tm1")
    pads(cell, "m4", column, (track,))

    # DC block bottom plate
    drive = mim_left - 1500
    y = min(max(drive_y, mim_low + 600), mim_high - 600)
    box(cell, "m5", drive - 310, y - 310, mim_left - 590, y + 310)
    via(cell, drive, y, "m4", "m5")
    strap(cell, "m4", drive, y - 600, drive, y + 600)
    pin(cell, "m4", drive - WIRE // 2, y - 400, drive + WIRE // 2, y + 400, "drive")
    drawn.ports["drive"] = (drive, y - 600, y + 600)
    drawn.avoid.append((drive - 1000, column + 1200))
    drawn.caps.append(db.Box(drive - 1000, mim_low - 1000, column + 1200, mim_high + 1000))
    drawn.box = cell.bbox()
    return drawn


# ============================================================================
# Core
# ============================================================================
DECAP = "57.7u"
GAP = 4600
BUS = 3000


class Placed:
    """Block instance in core coordinates"""

    def __init__(self, cell, drawn, x, y):
        self.drawn, self.x, self.y = drawn, x, y
        cell.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(x, y)))
        self.box = drawn.box.moved(x, y)

    def port(self, net):
        x, low, high = self.drawn.ports[net]
        return self.x + x, self.y + low, self.y + high

    def track(self, net):
        return self.y + self.drawn.tracks[net][1]


# Columns of the vertical hops, which the supply cuts keep clear of
HOPS = []


def hop(cell, points):
    """Metal4 verticals, Metal3 horizontals"""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        strap(cell, "m4" if x0 == x1 else "m3", x0, y0, x1, y1)
        if x0 == x1:
            HOPS.append(x0)
    for x, y in points[1:-1]:
        via(cell, x, y, "m3", "m4")
    for (x, y), (other, _) in ((points[0], points[1]), (points[-1], points[-2])):
        if x != other:
            via(cell, x, y, "m3", "m4")


def join(cell, y, points):
    """Metal3 lane with Metal4 drops"""
    xs = [x for x, _ in points]
    strap(cell, "m3", min(xs), y, max(xs), y)
    for x, height in points:
        strap(cell, "m4", x, y, x, height)
        via(cell, x, y, "m3", "m4")
        HOPS.append(x)


def decap(layout, cell, x, y):
    cap = pcell(layout, "cmim", w=DECAP, l=DECAP)
    cell.insert(db.CellInstArray(cap.cell_index(), db.Trans(x, y)))
    return db.Box(x, y, x + um(DECAP), y + um(DECAP))


def supply(cell, net, x, low, high, placed, decaps, keep):
    """Supply strap cut down to its rails"""
    layer, half = ("tm1", 1000) if net == "vdd" else ("m5", 1000)
    margin = 1700 if net == "vdd" else 300
    spans = [(low, high)]
    blocked = list(keep)
    if net == "vdd":
        blocked += [one for one in decaps if not one.left + 200 <= x - half < x + half <= one.right - 200]
    for other in blocked:
        if other.left - half - margin < x < other.right + half + margin:
            spans = [piece for start, end in spans
                     for piece in ((start, min(end, other.bottom - margin)), (max(start, other.top + margin), end))
                     if piece[1] - piece[0] > 3000]

    def clear(bottom, top):
        inside = any(start <= bottom and top <= end for start, end in spans)
        return inside and not any(one.left - 1000 < x < one.right + 1000 and one.bottom - 1000 < top
                                  and bottom < one.top + 1000 for one in decaps + keep)

    # Cuts on straps and rails
    stacks = []
    for block in placed:
        drawn = block.drawn
        for other, strap_x in drawn.straps:
            if other == net and block.x + strap_x == x:
                ys = [block.y + bottom for _, bottom in drawn.rails]
                for bottom in range(min(ys), max(ys) + RAIL - 2000 + 1, 2000):
                    if clear(bottom, bottom + 2000):
                        stacks.append((bottom, bottom + 2000, STRAP // 2, ("m3", "m4")))
        if not block.x + drawn.span[0] + 1000 < x < block.x + drawn.span[1] - 1000:
            continue
        if any(block.x + one - half - 300 < x < block.x + two + half + 300 for one, two in drawn.avoid):
            continue
        if any(abs(x - other) < half + 700 for other in HOPS):
            continue
        for rail, bottom in drawn.rails:
            bottom += block.y
            if rail == net and clear(bottom, bottom + RAIL):
                stacks.append((bottom, bottom + RAIL, half, ("m2", "m3", "m4")))
    for bottom, top, width, levels in stacks:
        for level in levels + (("m5",) if net == "vdd" else ()):
            if level != levels[0]:
                box(cell, level, x - width, bottom, x + width, top)
            cuts(cell, level, x - width, bottom, x + width, top)
    for start, end in spans:
        if start == low or end == high or any(start <= one[0] < end for one in stacks):
            box(cell, layer, x - half, start, x + half, end)


def core(layout, blocks):
    cell = layout.create_cell("outgap")
    ring = Placed(cell, blocks["ring"], 0, 0)
    base = blocks["ring"].core.base
    right = blocks["ring"].span[1]

    # Row beside the ring core
    buffer = Placed(cell, blocks["buffer"], right + 1500 - blocks["buffer"].span[0], base)
    for rail, bottom in blocks["buffer"].rails:
        for layer in ("m1", "m2"):
            box(cell, layer, right - 100, base + bottom, buffer.x + blocks["buffer"].span[0] + 100,
                base + bottom + RAIL)
    drive_x = buffer.port("drive")[0] + 2 * RISER
    atten = Placed(cell, blocks["attenuator"], drive_x - blocks["attenuator"].ports["drive"][0], base)
    glitch = Placed(cell, blocks["glitch"], atten.box.right + GAP - blocks["glitch"].box.left, base)
    row_top = max(buffer.box.top, atten.box.top, glitch.box.top)

    # Edge chain above, divider below
    edge_drawn, bias_drawn = blocks["edge_chain"], blocks["bias"]
    edge_x = max(right + 1500 - edge_drawn.box.left,
                 min(glitch.port("fire_b")[0] - edge_drawn.ports["fire_b"][0], glitch.box.right - edge_drawn.box.right))
    edge = Placed(cell, edge_drawn, edge_x, row_top + GAP - edge_drawn.box.bottom)
    bias = Placed(cell, bias_drawn, right + 1500 - bias_drawn.box.left, base - GAP - bias_drawn.box.top)
    lanes = [base - 800 - index * COLUMN for index in range(6)]
    high_lanes = [row_top + 800 + index * COLUMN for index in range(6)]
    through = right + 750
    side = max(glitch.box.right, edge_drawn.box.right + right) + 2000

    # Carrier on the shared track
    carrier_x = buffer.port("carrier")[0]
    y = ring.track("carrier")
    strap(cell, "m3", ring.port("carrier")[0], y, carrier_x, y)

    # Drive to the DC block
    x, low, high = buffer.port("drive")
    y = buffer.track("drive")
    strap(cell, "m4", x, y, drive_x, y)

    # run_b and run
    x, low, high = edge.port("run_b")
    ring_x, ring_low, ring_high = ring.port("run_b")
    y = min((ring.y + one for one in blocks["ring"].levels["run_b"] if ring.y + one > row_top),
            key=lambda one: abs(one - (low + high) // 2))
    strap(cell, "m4", x, y, x, low)
    via(cell, x, y, "m3", "m4")
    strap(cell, "m3", ring_x, y, x, y)
    x, low, high = edge.port("run")
    y = edge.y + edge_drawn.levels["run"][0]
    stub = blocks["ring"].ports["run_b"][0] + RISER
    strap(cell, "m3", stub, y, x, y)
    via(cell, stub, y, "m3", "m4")
    strap(blocks["ring"].cell, "m4", stub, y - 600, stub, y + 600)
    pin(blocks["ring"].cell, "m4", stub - WIRE // 2, y - 400, stub + WIRE // 2, y + 400, "run")
    blocks["ring"].ports["run"] = (stub, y - 600, y + 600)
    blocks["ring"].avoid.append((stub - 600, stub + 600))

    # active to the divider
    x, low, high = edge.port("active")
    bias_x, bias_low, bias_high = bias.port("enable")
    hop(cell, [(x, low), (x, high_lanes[5]), (through, high_lanes[5]), (through, lanes[1]),
               (bias_x, lanes[1]), (bias_x, bias_high)])

    # bias_p from the divider
    x, low, high = bias.port("bias_p")
    ring_x, ring_low, ring_high = ring.port("bias_p")
    glitch_x, glitch_low, glitch_high = glitch.port("bias_p")
    below = ring.box.bottom - 1000
    join(cell, below, [(ring_x, ring_low), (x, low)])
    join(cell, lanes[0], [(x, high), (glitch_x, glitch_low)])

    # Glitch nets above the row
    x, low, high = atten.port("gate")
    glitch_x, glitch_low, glitch_high = glitch.port("gate")
    hop(cell, [(x, high), (x, high_lanes[0]), (glitch_x, high_lanes[0]), (glitch_x, glitch_high)])
    join(cell, high_lanes[2], [(atten.port("gate_b")[0], atten.port("gate_b")[2]),
                               (glitch.port("gate_b")[0], glitch.port("gate_b")[2]),
                               (edge.port("gate_b")[0], edge.port("gate_b")[1])])
    for lane, net in ((1, "fire_b"), (3, "line")):
        x, low, high = edge.port(net)
        glitch_x, glitch_low, glitch_high = glitch.port(net)
        hop(cell, [(glitch_x, glitch_high), (glitch_x, high_lanes[lane]), (x, high_lanes[lane]), (x, low)])

    # Decoupling
    size = um(DECAP)
    left = blocks["ring"].decap_x
    decaps = [
        decap(layout, cell, left, ring.box.bottom - 2000 - size),
        decap(layout, cell, right + 1500, edge.box.top - 1000 - size),
        decap(layout, cell, right + 2500 + size, edge.box.top - 1000 - size),
        decap(layout, cell, bias.box.right + 2600, bias.box.top - size),
    ]

    # Supply straps and buses
    # vdd runs on TopMetal1 and vss on Metal5, so a strap that crosses a decap
    # joins only the plate of its own net.
    placed = [ring, buffer, atten, glitch, edge, bias]
    keep = [one.moved(block.x, block.y) for block in placed for one in block.drawn.caps]
    core_pair = blocks["ring"].core
    channel = db.Box(ring.box.left, core_pair.low_y + core_pair.low_height,
                     ring.box.right, core_pair.up_y - core_pair.up_height)
    keep.append(channel.enlarged(0, -1500))
    bottom = min(one.bottom for one in decaps + [edge.box]) - 1500
    top = max(one.top for one in decaps + [ring.box]) + 1000
    xs = list(blocks["ring"].supply)
    for block in placed:
        others = list(xs)
        for net, x in block.drawn.straps:
            if all(abs(block.x + x - other) > 3000 or name == net for name, other in others):
                xs.append((net, block.x + x))
    for index, x in enumerate(range(ring.box.right + 6000, side, 14000)):
        net = "vdd" if index % 2 else "vss"
        if all(abs(x - other) > 6000 for _, other in xs):
            xs.append((net, x))

    # Decap straps
    def free(x, low, high):
        return not any(one.left - 2800 < x < one.right + 2800 and one.bottom < high and low < one.top
                       for one in keep)

    for one in decaps:
        for net in ("vdd", "vss"):
            paths = ((one.bottom, top + BUS), (bottom - BUS, one.top))
            inside = [x for name, x in xs if name == net and one.left + 1500 < x < one.right - 1500]
            if any(free(x, *path) for x in inside for path in paths):
                continue
            x = next(x for x in range(one.left + 1500, one.right - 1500, 500)
                     if any(free(x, *path) for path in paths) and all(abs(x - other) > 4000 for _, other in xs))
            xs.append((net, x))
    for net, x in xs:
        supply(cell, net, x, bottom - BUS, top + BUS, placed, decaps, keep)
    west = min(x for _, x in xs) - 1000
    east = max(side, max(x for _, x in xs)) + 1000
    for layer in ("m5", "tm1"):
        box(cell, layer, west, bottom - BUS, east, bottom)
        box(cell, layer, west, top, east, top + BUS)
    pin(cell, "m5", west, bottom - BUS, west + 2000, bottom, "vss")
    pin(cell, "tm1", west, top, west + 2000, top + BUS, "vdd")

    # Pins and probe labels
    for net, block in (("trigger", edge), ("enable", edge), ("range", glitch), ("glitch_tune", glitch),
                       ("ring_tune", ring), ("rf_out", atten)):
        x, low, high = block.port(net)
        box(cell, "m4", x - WIRE // 2, high - 1000, x + WIRE // 2, high)
        pin(cell, "m4", x - WIRE // 2, high - 1000, x + WIRE // 2, high, net)
    for net, block in (("run", edge), ("run_b", edge), ("carrier", buffer), ("drive", atten),
                       ("gate", atten), ("gate_b", atten), ("line", glitch), ("fire_b", glitch)):
        x, low, high = block.port(net)
        y = (low + high) // 2
        box(cell, "m4", x - WIRE // 2, y - 300, x + WIRE // 2, y + 300)
        label(cell, "m4", x, y, net)
    x, y = atten.drawn.tracks["sw_in"]
    x, y = atten.x + x, atten.y + y
    box(cell, "m3", x - 300, y - WIRE // 2, x + 300, y + WIRE // 2)
    label(cell, "m3", x, y, "xatten/sw_in")
    return cell, [ring, buffer, atten, glitch, edge, bias]


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    blocks = {"ring": ring(layout)}
    blocks["buffer"] = buffer(layout, blocks["ring"].core)
    blocks["attenuator"] = attenuator(layout, blocks["buffer"].tracks["drive"][1])
    blocks["bias"] = bias(layout)
    blocks["glitch"] = glitch(layout)
    blocks["edge_chain"] = edge_chain(layout)
    core(layout, blocks)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))


if __name__ == "__main__":
    main()
