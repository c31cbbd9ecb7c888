"""Thin shared drawing helper for PUFFIN-LADDER's layout scripts: the kit's PCells placed on the
5 nm grid, rectangles, via stacks, labelled pins, a multi-finger MOS with its strips, a straight
rppd, and the netlist reader that every script uses to take its sizes from spice/.  It routes
nothing: each block's script says where every device and wire goes.

    import kit
    c = kit.Canvas("out_follower")
    m = kit.Mos(c, "nmos", w=40, l=0.13, ng=8, x=0, y=0)
    ...
    c.write("build/layout/out_follower.gds", png=None)

Run with the kit's Python ($PYTHON_EXE has the klayout module).
"""
import math
import os
import re
import shutil
import sys
import tempfile

K = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path[0:0] = [K + "/python", K + "/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402
# The kit's PCell library writes and removes preprocessed modules under a fixed name in the
# temporary folder while it loads: two scripts loading it at once (make -j, the sign-off's
# fault builds in parallel) remove each other's files.  Each load gets a folder of its own.
_tmp, tempfile.tempdir = tempfile.tempdir, tempfile.mkdtemp(prefix="puffin-pcells-")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = _tmp

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ----------------------------------------------------------------------------- netlist
def si(v):
    """'48u' -> 4.8e-5, '100f' -> 1e-13, plain numbers as they are (SI units)"""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    if not m:
        raise ValueError(f"not a SPICE number: {v!r}")
    return float(m.group(1)) * scale.get(m.group(2)[:1].lower(), 1.0)


def um(v):
    """a SPICE length ('4u', '130n') in micrometres"""
    return si(v) * 1e6


def read_subckts(path):
    """{name: (ports, defaults, [(param, expr)], [(inst, nodes, model, {k: v})])} of a SPICE
    file: continuation lines joined, comments dropped, only X instances kept"""
    lines, out, cur = [], {}, None
    for raw in open(path):
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    for line in lines:
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            cur = tok[1]
            out[cur] = ([t for t in tok[2:] if "=" not in t],
                        dict(t.split("=", 1) for t in tok[2:] if "=" in t), [], [])
        elif key == ".ends":
            cur = None
        elif cur and key == ".param":
            name, expr = line.split(None, 1)[1].split("=", 1)
            out[cur][2].append((name.strip(), expr.strip()))
        elif cur and key[0] == "x":
            pos = [t for t in tok[1:] if "=" not in t]
            out[cur][3].append((tok[0].lower(), pos[:-1], pos[-1],
                                dict(t.split("=", 1) for t in tok[1:] if "=" in t)))
    return out


FUNCS = {"max": max, "min": min, "sqrt": math.sqrt, "floor": math.floor}


def value(text, env):
    """a SPICE value: {expression} in a subckt's parameters, or a number with its unit"""
    if text.startswith("{"):
        return float(eval(text.strip("{}"), {"__builtins__": {}}, {**FUNCS, **env}))
    return si(text)


# ----------------------------------------------------------------------------- geometry
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
VIAS = ["V1", "V2", "V3", "V4", "TV1"]
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
          "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0),
          "TM1": (126, 0)}
PIN = {"M1": (8, 2), "M2": (10, 2), "M3": (30, 2), "M4": (50, 2), "M5": (67, 2), "TM1": (126, 2)}
TXT = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25), "M5": (67, 25),
       "TM1": (126, 25)}
VIA = 0.19       # Via1..Via4 size
PAD = 0.40       # metal pad around a via: 0.105 enclosure, area above every metal's minimum


def g(v):
    """micrometres -> database units on the 5 nm grid"""
    return int(round(v / 0.005)) * 5


def snap(v, grid=0.01):
    return round(round(v / grid) * grid, 4)


def fmt(v):
    """a PCell length parameter: 1.5 -> '1.5u'"""
    return ("%.3f" % v).rstrip("0").rstrip(".") + "u"


class Canvas:
    """One top cell of a new layout (dbu 1 nm), drawn in micrometres."""

    def __init__(self, name):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.lay = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self._pcells = {}

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.lay[layer]).insert(
            pya.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))

    def hwire(self, metal, x1, x2, y, w=0.4):
        self.rect(metal, x1, y - w / 2, x2, y + w / 2)

    def vwire(self, metal, x, y1, y2, w=0.4):
        self.rect(metal, x - w / 2, y1, x + w / 2, y2)

    def sq(self, layer, x, y, size):
        """square of `size` um centred on (x, y), the centre on the grid so the size is exact"""
        cx, cy, h = g(x), g(y), int(round(size * 500))
        self.top.shapes(self.lay[layer]).insert(pya.Box(cx - h, cy - h, cx + h, cy + h))

    def via(self, lo, hi, x, y, pad_lo=True):
        """vias from metal lo up to metal hi at (x, y), a pad on every metal; pad_lo=False
        leaves the lowest metal as drawn (a bar or a strip that encloses it); TopVia1 is
        0.42 um in a 0.62 um Metal5 pad"""
        i, j = METALS.index(lo), METALS.index(hi)
        for k in range(i, j):
            self.sq(VIAS[k], x, y, 0.42 if VIAS[k] == "TV1" else VIA)
        for k in range(i if pad_lo else i + 1, j + 1):
            if METALS[k] != "TM1":
                self.sq(METALS[k], x, y, 0.62 if (METALS[k] == "M5" and j == 5) else PAD)

    def label(self, metal, name, x, y, hw=0.15):
        """port label (text and pin shape) on metal, in the top cell"""
        self.top.shapes(self.ly.layer(*TXT[metal])).insert(
            pya.Text(name, pya.Trans(pya.Point(g(x), g(y)))))
        self.top.shapes(self.ly.layer(*PIN[metal])).insert(
            pya.Box(g(x - hw), g(y - hw), g(x + hw), g(y + hw)))

    def pcell(self, name, **par):
        """one kit PCell variant, made once (PCells are produced one at a time)"""
        key = (name, tuple(sorted(par.items())))
        if key not in self._pcells:
            self._pcells[key] = self.ly.create_cell(name, "SG13_dev", par)
        return self._pcells[key]

    def place(self, cell, x, y, s=1):
        """a cell with its origin at (x, y); s = -1 places its mirror image about y = 0"""
        t = pya.Trans(g(x), g(y)) if s > 0 else pya.Trans(pya.Trans.M0, g(x), -g(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), t))

    def width(self, kind, w, l, ng):
        """x extent of a MOS PCell's active from its origin: its last Metal1 strip's right edge
        plus the strip's 0.07 um inside the active"""
        cell = self.pcell(kind, w=fmt(w), l=fmt(l), ng=ng)
        return max(s.box.right for s in cell.shapes(self.ly.layer(*LAYERS["M1"])).each()
                   if s.is_box()) * 1e-3 + 0.07

    def write(self, out, png=None, size=(1200, 420)):
        """the GDS (and, with png, a picture of it); prints the cell's size"""
        os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
        self.ly.write(out)
        box = self.top.dbbox()
        print("wrote %s: %.1f x %.1f um" % (out, box.width(), box.height()))
        if png:
            view = pya.LayoutView()
            view.load_layout(out)
            view.load_layer_props(K + "/tech/sg13g2.lyp")
            view.max_hier()
            view.zoom_fit()
            view.save_image(png, *size)


# ----------------------------------------------------------------------------- devices
class Mos:
    """A multi-finger MOS PCell (kind nmos or pmos) with vertical fingers; (x, y) is the lower
    left of its active.  strips: the source/drain Metal1 strips (x1, x2) left to right, even
    strips one terminal, odd strips the other; fingers: the gate poly (x1, x2)."""

    def __init__(self, c, kind, w, l, ng, x, y):
        self.c, self.kind, self.ng = c, kind, ng
        cell = c.pcell(kind, w=fmt(w), l=fmt(l), ng=ng)
        c.place(cell, x, y)
        self.h = w / ng
        m1 = sorted({(s.box.left, s.box.right) for s in cell.shapes(c.ly.layer(8, 0)).each()
                     if s.is_box() and s.box.height() > 0.5 * g(self.h)})
        self.strips = [(x + a * 1e-3, x + b * 1e-3) for a, b in m1]
        po = sorted({(s.box.left, s.box.right) for s in cell.shapes(c.ly.layer(5, 0)).each()
                     if s.is_box()})
        self.fingers = [(x + a * 1e-3, x + b * 1e-3) for a, b in po]
        self.x1, self.x2 = x, self.strips[-1][1] + 0.07
        self.y1, self.y2 = y, y + self.h
        assert len(self.strips) == ng + 1 and len(self.fingers) == ng

    def gate(self, side):
        """poly bar joining the fingers beyond the active on side (+1 above, -1 below), with
        contacts and a Metal1 bar; returns the bar's centre line y and its x range"""
        c = self.c
        e = self.y2 if side > 0 else self.y1
        gx1, gx2 = self.fingers[0][0], self.fingers[-1][1]
        if gx2 - gx1 < 0.4:                      # one finger: widen the bar for a contact
            m = (gx1 + gx2) / 2
            gx1, gx2 = m - 0.2, m + 0.2
        c.rect("GatPoly", gx1, e + side * 0.16, gx2, e + side * 0.54)
        yc = e + side * 0.35
        n = max(1, int((gx2 - gx1 - 0.14 - 0.16) / 0.40) + 1)
        x0 = (gx1 + gx2) / 2 - (n - 1) * 0.40 / 2
        for i in range(n):
            c.sq("Cont", x0 + i * 0.4, yc, 0.16)
        xl, xr = min(gx1, x0 - 0.13), max(gx2, x0 + (n - 1) * 0.4 + 0.13)
        c.rect("M1", xl, yc - 0.13, xr, yc + 0.13)
        return yc, xl, xr

    def bar(self, parity, y, xl=None, xr=None, h=0.4, pick=None):
        """Metal2 bar at y joining the strips of one parity (0 even, 1 odd) through Via1, from
        xl to xr (default: the strips of that parity); pick(i) keeps some of them"""
        c = self.c
        sel = [s for i, s in enumerate(self.strips)
               if i % 2 == parity and (pick is None or pick(i))]
        for a, b in sel:
            m = (a + b) / 2
            c.rect("M1", m - 0.145, y - 0.16, m + 0.145, y + 0.16)   # widen the strip for Via1
            c.sq("V1", m, y, VIA)
        xl = sel[0][0] - 0.07 if xl is None else min(xl, sel[0][0] - 0.07)
        xr = sel[-1][1] + 0.07 if xr is None else max(xr, sel[-1][1] + 0.07)
        xr = max(xr, xl + 0.5)                              # Metal2 minimum area
        c.hwire("M2", xl, xr, y, h)


def rppd(c, w, l, x, y):
    """straight rppd (bar 0), body from (x, y) to (x + w, y + l); returns the Metal1 end pads'
    centre lines (bottom y, top y) and their x range"""
    c.place(c.pcell("rppd", w=fmt(w), l=fmt(l), b=0), x, y)
    return (y - 0.28, y + l + 0.28), (x + 0.02, x + w - 0.02)


def cmim(c, w, l, x, y):
    """cap_cmim (no guard ring) with its lower left at (x, y)"""
    c.place(c.pcell("cmim", w=fmt(w), l=fmt(l)), x, y)
