"""c1_bank / c2_bank layout: a capacitor bank of PUFFIN-LADDER with its cap and loss units.

Run with the kit's Python (it has the klayout module):
    $PYTHON_EXE layout/cap_bank.py c1_bank|c2_bank [out.gds] [--png picture.png]

The bank's instance lines come from spice/<bank>.sp (written by `python3 -m model.banks`); the
size of every device of a unit is its subcircuit's .param formulas (spice/cap_unit.sp,
spice/term_unit.sp) evaluated at that instance's c, fe or g, so a regenerated bank redraws with
no edit here.  The kit's PCells (SG13_dev: cmim, rppd, nmos, pmos, ptap1, ntap1) are placed on
a grid and joined by straight wires.

Floorplan: one column per unit along x; y = 0 is the differential axis.  The p half of every
unit is drawn above the axis and the n half is its mirror image below (PCells placed with a
mirror), so p and n see the same plate, switch and wire capacitance:

    p rail (TopMetal1) ------------------------------------------------------------
      TopMetal1 strap          rppd segments in series (straight, never bent)
      cmim: top plate p        |
      bottom plate x (Metal5)  |
      tab -> x lane (Metal3)   |                 vss and vdd lines (Metal4)
      pull-down x -> vss       ntap (vdd)
    -- NMOS switch x|y ------- PMOS switch a|b (n-well) ------------------ axis
      (mirror image: pull-down y, plate y / n, rppd b - n, n rail)

A cap_unit column holds the switched pair (two cmim of 2c, the NMOS switch across the axis,
the weak pull-downs) and, beside it, its shunt loss (rppd - PMOS on the axis - rppd).  The
switch's inner nodes x and y are the cmims' bottom plates, at the differential null when on;
the top plates face p and n.  A cap_fixed column holds its two antiparallel cmim (the top
plate of the upper one at p, of the lower one at n, each bottom plate crossing to the other
rail) and its rppd across the axis; a term_unit column a switched loss branch, a term_fixed
column two rppd halves meeting at its mid node on the axis.  A loss unit switched by a segment
net (sg_k) stands beside that segment's cap unit and shares its gate lane's net on Metal4.
Metal use: Metal1 inside devices, Metal2 bars across fingers, Metal3 vertical lanes, Metal4
the supply lines and the shared gate joins, Metal5 the bottom plates, TopMetal1 the top
plates and the p and n rails.
"""
import math
import os
import re
import sys

K = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path[0:0] = [K + "/python", K + "/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ARGS = sys.argv[1:]
PNG = ARGS.pop(ARGS.index("--png") + 1) if "--png" in ARGS else None
ARGS = [a for a in ARGS if a != "--png"]
BANK = ARGS[0] if ARGS else "c1_bank"
OUT = ARGS[1] if len(ARGS) > 1 else os.path.join(ROOT, "build", "layout", BANK + ".gds")


# ----------------------------------------------------------------------------- netlist
def si(v):
    """'48u' -> 4.8e-5, '100f' -> 1e-13, plain numbers as they are"""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    return float(m.group(1)) * scale.get(m.group(2)[:1].lower(), 1.0)


def read_subckts(path):
    """{name: (ports, defaults, [(param, expr)], [(inst, nodes, model, {k: v})])}"""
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


UNITS = {**read_subckts(os.path.join(ROOT, "spice", "cap_unit.sp")),
         **read_subckts(os.path.join(ROOT, "spice", "term_unit.sp"))}
FUNCS = {"max": max, "min": min, "sqrt": math.sqrt, "floor": math.floor}


def value(text, env):
    """a SPICE value: {expression} in the subckt's parameters, or a number with its unit"""
    if text.startswith("{"):
        return float(eval(text.strip("{}"), {"__builtins__": {}}, {**FUNCS, **env}))
    return si(text)


def unit_devices(inst):
    """the devices of one bank instance: {device: (nodes, model, {w, l, ng} in um)}, nodes
    named as the bank's nets (the unit's inner nets as instance_net)"""
    name, pins, cell, par = inst
    ports, defaults, params, devs = UNITS[cell]
    env = {k: si(v) for k, v in {**defaults, **par}.items()}
    for p, expr in params:
        env[p] = value(expr, env)
    net = dict(zip(ports, pins))
    out = {}
    for d, nodes, model, dp in devs:
        size = {k: value(v, env) * (1 if k == "ng" else 1e6) for k, v in dp.items()}
        out[d] = ([net.get(n, f"{name}_{n}") for n in nodes], model, size)
    return out


_bank = read_subckts(os.path.join(ROOT, "spice", BANK + ".sp"))[BANK]
PORTS, INSTS = _bank[0], _bank[3]
assert all(i[2] in UNITS for i in INSTS), "the bank holds only its units (no wire estimates)"

# ----------------------------------------------------------------------------- geometry
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell(BANK)
LAY = {k: ly.layer(*v) for k, v in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0)}.items()}
PIN = {"M3": (30, 2), "M4": (50, 2), "TM1": (126, 2)}
TXT = {"M3": (30, 25), "M4": (50, 25), "TM1": (126, 25)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
VIAS = ["V1", "V2", "V3", "V4", "TV1"]


def g(v):
    """micrometres -> database units on the 5 nm grid"""
    return int(round(v / 0.005)) * 5


def snap(v, grid=0.01):
    return round(round(v / grid) * grid, 4)


def rect(layer, x1, y1, x2, y2):
    top.shapes(LAY[layer]).insert(pya.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def vwire(metal, x, y1, y2, w=0.4):
    rect(metal, x - w / 2, y1, x + w / 2, y2)


def hwire(metal, x1, x2, y, w=0.4):
    rect(metal, x1, y - w / 2, x2, y + w / 2)


def sq(layer, x, y, size):
    cx, cy, h = g(x), g(y), int(round(size * 500))
    top.shapes(LAY[layer]).insert(pya.Box(cx - h, cy - h, cx + h, cy + h))


def via(lo, hi, x, y, pad_lo=True):
    """vias from metal lo up to metal hi at (x, y), a pad on every metal (pad_lo=False leaves
    the lowest metal as drawn); TopVia1 is 0.42 um in a 0.62 um Metal5 pad"""
    i, j = METALS.index(lo), METALS.index(hi)
    for k in range(i, j):
        sq(VIAS[k], x, y, 0.42 if VIAS[k] == "TV1" else 0.19)
    for k in range(i if pad_lo else i + 1, j + 1):
        if METALS[k] != "TM1":
            sq(METALS[k], x, y, 0.62 if (METALS[k] == "M5" and j == 5) else 0.40)


def label(metal, name, x, y, hw=0.15):
    """port label (text and pin shape) on metal, in the top cell"""
    top.shapes(ly.layer(*TXT[metal])).insert(pya.Text(name, pya.Trans(pya.Point(g(x), g(y)))))
    top.shapes(ly.layer(*PIN[metal])).insert(pya.Box(g(x - hw), g(y - hw), g(x + hw), g(y + hw)))


_pcells = {}


def pcell(name, **par):
    """one kit PCell variant, made once (PCells are produced one at a time)"""
    key = (name, tuple(sorted(par.items())))
    if key not in _pcells:
        _pcells[key] = ly.create_cell(name, "SG13_dev", par)
    return _pcells[key]


def place(cell, x, y, s=1):
    """the PCell with its lower left at (x, y) of the p side; s = -1 places its mirror image
    about the axis"""
    t = pya.Trans(g(x), g(y)) if s > 0 else pya.Trans(pya.Trans.M0, g(x), -g(y))
    top.insert(pya.CellInstArray(cell.cell_index(), t))


def fmt(v):
    return ("%.3f" % v).rstrip("0").rstrip(".") + "u"


class Mos:
    """A MOS PCell with vertical fingers centred on the axis; strips are its source/drain
    Metal1 strips (x1, x2) left to right, even strips one terminal, odd strips the other."""

    def __init__(self, kind, w, l, ng, x):
        self.wf = snap(w / ng)
        cell = pcell(kind, w=fmt(self.wf * ng), l=fmt(l), ng=ng)
        self.h = self.wf
        place(cell, x, -self.h / 2)
        m1 = sorted({(s.box.left, s.box.right) for s in cell.shapes(ly.layer(8, 0)).each()
                     if s.is_box() and s.box.height() > 0.5 * g(self.h)})
        self.strips = [(x + a * 1e-3, x + b * 1e-3) for a, b in m1]
        po = sorted({(s.box.left, s.box.right) for s in cell.shapes(ly.layer(5, 0)).each() if s.is_box()})
        self.fingers = [(x + a * 1e-3, x + b * 1e-3) for a, b in po]
        self.x1, self.x2 = x, self.strips[-1][1] + 0.07
        assert len(self.strips) == ng + 1 and len(self.fingers) == ng

    def gate(self, xl):
        """poly bar above the fingers with contacts and a Metal1 bar reaching x = xl; returns
        the bar's centre line y"""
        e = self.h / 2
        gx1, gx2 = self.fingers[0][0], self.fingers[-1][1]
        if gx2 - gx1 < 0.4:
            c = (gx1 + gx2) / 2
            gx1, gx2 = c - 0.2, c + 0.2
        rect("GatPoly", gx1, e + 0.16, gx2, e + 0.54)
        yc = e + 0.35
        n = max(1, int((gx2 - gx1 - 0.3) / 0.40) + 1)
        x0 = (gx1 + gx2) / 2 - (n - 1) * 0.2
        for i in range(n):
            sq("Cont", x0 + 0.4 * i, yc, 0.16)
        rect("M1", min(gx1, x0 - 0.13, xl - 0.2), yc - 0.13, max(gx2, x0 + 0.4 * (n - 1) + 0.13, xl + 0.2),
             yc + 0.13)
        return yc

    def bar(self, parity, y, xl, xr):
        """Metal2 bar at y over the strips of one parity (0 even, 1 odd) through Via1, from
        xl to xr at least"""
        sel = [s for i, s in enumerate(self.strips) if i % 2 == parity]
        for a, b in sel:
            c = (a + b) / 2
            rect("M1", c - 0.145, y - 0.16, c + 0.145, y + 0.16)
            sq("V1", c, y, 0.19)
        hwire("M2", min(xl, sel[0][0] - 0.07), max(xr, sel[-1][1] + 0.07, xl + 0.5), y)

    def yb(self):
        """the two terminals' bar lines +-yb: inside the finger, their pads 0.21 um apart"""
        assert self.h >= 1.0, f"a {self.h:.2f} um finger is too short for its two via stacks"
        return max(self.h / 4, 0.31)


# ----------------------------------------------------------------------------- plan
DEV = [(i, unit_devices(i)) for i in INSTS]
SW_H = [snap(d["xmsw"][2]["w"] / d["xmsw"][2]["ng"]) for i, d in DEV if i[2] == "cap_unit"]
SH_H = [snap(d[k][2]["w"] / d[k][2]["ng"]) for i, d in DEV for k in ("xmsh", "xmsw")
        if i[2] in ("cap_unit", "term_unit") and k in d and d[k][1].endswith("pmos")]
PLATES = [d[k][2]["w"] for i, d in DEV for k in d if d[k][1] == "cap_cmim"]
H = max(SW_H + SH_H)
Y_NT = H / 2 + 1.3                 # n-well tap rows and the vdd lines (Metal4)
Y_PD = Y_NT + 1.6                  # the pull-downs' active
Y_VSS = Y_PD + 0.15                # vss lines (Metal4) over the pull-downs' sources and taps
Y_CAP = Y_VSS + 2.4                # the largest cmim plate from here outwards
Y_R0 = Y_VSS + 2.0                 # rppd bodies from here outwards
RAIL = 2.0                         # p and n rails (TopMetal1), width
Y_TOP = Y_CAP + snap(max(PLATES))  # every plate ends here, next to its rail: short straps
Y_P = Y_TOP + 0.6 + 0.6 + RAIL / 2
SEG = Y_P - RAIL / 2 - 1.0 - Y_R0  # longest straight rppd segment
GAP = 1.4                          # between rppd segments
JOIN = []                          # (x1, x2): Metal4 joins on the axis (shared gate nets)
LABELLED = set()


def gate_label(net, x):
    if net not in LABELLED:
        label("M3", net, x, 0.0)
        LABELLED.add(net)


def cmim(side, x, s):
    """cmim of side `side` with its MIM from x and ending at Y_TOP on side s, its top plate
    strapped (TopMetal1) to that side's rail; returns the y of its bottom-plate tab's via"""
    side = snap(side)
    cell = pcell("cmim", w=fmt(side), l=fmt(side))
    place(cell, x, Y_TOP - side, s)
    # the strap overlaps the PCell's own top plate, which its via array insets by up to 0.6 um
    tm = next(sh.box for sh in cell.shapes(ly.layer(126, 0)).each())
    rect("TM1", x + tm.left * 1e-3, s * (Y_TOP - side / 2), x + tm.right * 1e-3, s * Y_P)
    return Y_TOP - side - 1.1


def tab(x, y, s):
    """the bottom plate's tab (Metal5) at x down to an inner-node lane's via stack at y"""
    rect("M5", x - 0.31, s * (y - 0.31), x + 0.31, s * (y + 1.1))
    via("M3", "M5", x, s * y)


def to_rail(x, y, s, lo="M1"):
    """from a pad at (x, s*y) on metal lo to the rail of side s: Metal3 lane, via stack up"""
    if lo != "M3":
        via(lo, "M3", x, s * y)
    vwire("M3", x, s * y, s * Y_P)
    via("M3", "TM1", x, s * Y_P)


def rppd_chain(w, l, x, s):
    """an rppd body of l um as an odd number of straight segments in series on side s, from
    Y_R0 outwards, segment k at x + k (w + GAP); its near end (the first segment's axis-side
    pad) is returned as (x, y), its far end (the last segment's outer pad) goes to the rail"""
    w = snap(w)
    n = max(1, math.ceil(l / SEG - 1e-9))
    n += 1 - n % 2
    ls = snap(l / n)
    lens = [ls] * (n - 1) + [snap(l - ls * (n - 1), 0.005)]
    for k, lk in enumerate(lens):
        xk = x + k * (w + GAP)
        place(pcell("rppd", w=fmt(w), l=fmt(lk), b=0), xk, Y_R0, s)
        if k:       # join to the previous segment: outer ends after an even k's start, else inner
            yj = Y_R0 + (lens[k - 1] + 0.28 if k % 2 else -0.28)
            rect("M1", xk - GAP - 0.2, s * (yj - 0.15), xk + 0.2, s * (yj + 0.15))
    xe = x + (n - 1) * (w + GAP) + w / 2
    to_rail(xe, Y_R0 + lens[-1] + 0.28, s)
    return (x + w / 2, Y_R0 - 0.28), x + n * (w + GAP) - GAP


def ntap_rows(x1, x2, xv):
    """n-well around an axis PMOS from x1 to x2, tap rows above and below, vdd via at xv"""
    rect("NWell", x1 - 0.6, -(Y_NT + 0.9), x2 + 0.6, Y_NT + 0.9)
    for s in (+1, -1):
        place(pcell("ntap1", w=fmt(snap(x2 - x1)), l="1u"), x1, Y_NT - 0.5, s)
        via("M1", "M4", xv, s * Y_NT)


def shunt(devs, rp, m, x):
    """a switched loss branch (rppd rp - PMOS m on the axis - rppd rn) from x; returns its
    right edge and the gate lane's x"""
    (_, _, sr), (mn, _, sm) = devs[rp], devs[m]
    sw = Mos("pmos", sm["w"], sm["l"], int(sm["ng"]), x)
    yb = sw.yb()
    xg = max(sw.x2, x + snap(sr["w"])) + 0.6          # gate lane right of the switch
    yg = sw.gate(xg)
    via("M1", "M3", xg, yg, pad_lo=False)
    vwire("M3", xg, -0.3, yg)
    gate_label(mn[1], xg)
    right = xg
    for s, par in ((+1, 0), (-1, 1)):
        (xa, ya), xr = rppd_chain(sr["w"], sr["l"], x, s)
        sw.bar(par, s * yb, xa - 0.2, xa + 0.2)
        via("M2", "M3", xa, s * yb)
        via("M1", "M3", xa, s * ya)
        vwire("M3", xa, s * yb, s * ya)
        right = max(right, xr)
    ntap_rows(x - 0.2, xg + 0.5, xg)
    return right + 0.4, xg


def cap_unit(devs, x):
    """a switched cap unit from x: the switched pair, then its shunt loss; returns the
    column's right edge and the en lane's x"""
    nodes, _, sw = devs["xmsw"]
    x_en, x_x = x + 4.37, x + 7.09
    m = Mos("nmos", sw["w"], sw["l"], int(sw["ng"]), x + 1.0)
    wa = max(snap(devs["xcp"][2]["w"]) + 1.2, 8.0, m.x2 - x + 1.0)
    yb = m.yb()
    yg = m.gate(x_en)
    via("M1", "M3", x_en, yg, pad_lo=False)
    pd = devs["xmpx"][2]
    for s, par, c in ((+1, 0, "xcp"), (-1, 1, "xcn")):
        # switch terminal (x above, y below) -> inner-node lane -> bottom-plate tab
        m.bar(par, s * yb, x_x - 0.2, x_x + 0.2)
        via("M2", "M3", x_x, s * yb)
        yt = cmim(snap(devs[c][2]["w"]), x + 0.6, s)
        vwire("M3", x_x, s * yb, s * yt)
        tab(x_x, yt, s)
        # weak pull-down: drain on the lane, gate on the en lane, source to the tap
        place(pcell("nmos", w=fmt(pd["w"]), l=fmt(pd["l"]), ng=1), x + 1.5, Y_PD, s)
        via("M1", "M3", x_x, s * (Y_PD + 0.15))
        rect("GatPoly", x_en - 0.3, s * (Y_PD + 0.4), x_en + 0.3, s * (Y_PD + 0.9))
        sq("Cont", x_en, s * (Y_PD + 0.7), 0.16)
        rect("M1", x_en - 0.2, s * (Y_PD + 0.55), x_en + 0.2, s * (Y_PD + 0.85))
        via("M1", "M3", x_en, s * (Y_PD + 0.7), pad_lo=False)
        place(pcell("ptap1", w="1u", l="1u"), x, Y_VSS - 0.5, s)
        rect("M1", x + 0.5, s * (Y_PD + 0.02), x + 1.73, s * (Y_PD + 0.28))
        via("M1", "M4", x + 0.5, s * Y_VSS)
    vwire("M3", x_en, -(Y_PD + 0.7), Y_PD + 0.7)
    gate_label(nodes[1], x_en)
    right, _ = shunt(devs, "xrsp", "xmsh", x + wa + 2.0)
    return right, x_en


def cap_fixed(devs, x):
    """two antiparallel cmim (upper: top plate p, lower: top plate n), each bottom plate
    crossing the axis to the other rail, and the rppd p - n across the axis"""
    side = snap(devs["xca"][2]["w"])
    x_l = (x + 1.5, x + 2.5)
    for s, xl in ((+1, x_l[0]), (-1, x_l[1])):
        yt = cmim(side, x + 0.6, s)
        tab(xl, yt, s)
        vwire("M3", xl, s * yt, -s * Y_P)
        via("M3", "TM1", xl, -s * Y_P)
    _, _, r = devs["xrs"]
    w, l = snap(r["w"]), snap(r["l"])
    assert l / 2 + 0.5 < Y_R0, "the fixed unit's rppd is drawn straight across the axis"
    xr = x + side + 1.2 + 1.5
    place(pcell("rppd", w=fmt(w), l=fmt(l), b=0), xr, -l / 2)
    for s in (+1, -1):
        to_rail(xr + w / 2, l / 2 + 0.28, s)
    return xr + w + 1.5


def term_fixed(devs, x):
    """two rppd halves p - mid - n; mid joins the near ends across the axis"""
    _, _, r = devs["xrp"]
    for s in (+1, -1):
        (xa, ya), right = rppd_chain(r["w"], r["l"], x, s)
        via("M1", "M3", xa, s * ya)
    vwire("M3", xa, -ya, ya)
    return right + 1.5


def build():
    x = 0.0
    col = {}
    order = [i for i in INSTS if i[2] != "term_unit"]
    for t in [i for i in INSTS if i[2] == "term_unit"]:
        gate = t[1][2]                       # beside the cap unit whose en net it shares
        k = next((j for j, i in enumerate(order) if i[2] == "cap_unit" and i[1][2] == gate), None)
        order.insert(len(order) if k is None else k + 1, t)
    devs = dict((i[0], d) for i, d in DEV)
    for inst in order:
        d = devs[inst[0]]
        if inst[2] == "cap_unit":
            x, col[inst[1][2]] = cap_unit(d, x)
        elif inst[2] == "cap_fixed":
            x = cap_fixed(d, x)
        elif inst[2] == "term_unit":
            # two n-wells side by side: 2 um more keeps their buried layers 1.5 um apart (NBL.b)
            x, xg = shunt(d, "xrp", "xmsw", x + 2.0)
            if inst[1][2] in col:
                JOIN.append((col[inst[1][2]], xg))
        elif inst[2] == "term_fixed":
            x = term_fixed(d, x)
        x += 2.0
    for x1, x2 in JOIN:
        via("M3", "M4", x1, 0.0)
        via("M3", "M4", x2, 0.0)
        hwire("M4", x1, x2, 0.0)
    xa, xb = -3.0, x
    for s, net in ((+1, "p"), (-1, "n")):
        hwire("TM1", xa, xb, s * Y_P, RAIL)
        label("TM1", net, xa + 1.5, s * Y_P)
        hwire("M4", xa, xb, s * Y_VSS, 0.8)
        hwire("M4", xa, xb, s * Y_NT, 0.8)
    label("M4", "vss", xa + 0.5, Y_VSS)
    label("M4", "vdd", xa + 0.5, Y_NT)
    # the lower vss and vdd lines join the upper ones at both ends (Metal5 straps)
    for xs, y in ((xa + 0.4, Y_VSS), (xb - 0.4, Y_VSS), (xa + 1.4, Y_NT), (xb - 1.4, Y_NT)):
        vwire("M5", xs, -y - 0.3, y + 0.3, 0.6)
        for s in (+1, -1):
            via("M4", "M5", xs, s * y)
    missing = [p for p in PORTS if p not in LABELLED | {"p", "n", "vdd", "vss"}]
    assert not missing, f"ports without a label: {missing}"


build()
os.makedirs(os.path.dirname(os.path.abspath(OUT)), exist_ok=True)
ly.write(OUT)
bb = top.dbbox()
print("wrote %s: %.1f x %.1f um" % (OUT, bb.width(), bb.height()))
if PNG:
    view = pya.LayoutView()
    view.load_layout(OUT)
    view.load_layer_props(K + "/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1200, int(1200 * bb.height() / bb.width()) + 40)
