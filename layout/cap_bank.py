"""c1_bank / c2_bank layout: a capacitor bank of PUFFIN-LADDER with its cap and loss units.

Run with the kit's Python (it has the klayout module):
    $PYTHON_EXE layout/cap_bank.py c1_bank|c2_bank [out.gds] [--png picture.png]

The bank's instance lines come from spice/<bank>.sp (written by `python3 -m model.banks`); the
size of every device of a unit is its subcircuit's .param formulas (spice/cap_unit.sp,
spice/term_unit.sp) evaluated at that instance's c, fe or g, so a regenerated bank redraws with
no edit here.  The kit's PCells (SG13_dev: cmim, rppd, nmos, pmos, ptap1, ntap1) are placed with
layout/kit.py and joined by straight wires.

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
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ARGS = sys.argv[1:]
PNG = ARGS.pop(ARGS.index("--png") + 1) if "--png" in ARGS else None
ARGS = [a for a in ARGS if a != "--png"]
BANK = ARGS[0] if ARGS else "c1_bank"
OUT = ARGS[1] if len(ARGS) > 1 else os.path.join(kit.ROOT, "build", "layout", BANK + ".gds")


# ----------------------------------------------------------------------------- netlist
UNITS = {**kit.read_subckts(os.path.join(kit.ROOT, "spice", "cap_unit.sp")),
         **kit.read_subckts(os.path.join(kit.ROOT, "spice", "term_unit.sp"))}


def unit_devices(inst):
    """the devices of one bank instance: {device: (nodes, model, {w, l, ng} in um)}, nodes
    named as the bank's nets (the unit's inner nets as instance_net)"""
    name, pins, cell, par = inst
    ports, defaults, params, devs = UNITS[cell]
    env = {k: kit.si(v) for k, v in {**defaults, **par}.items()}
    for p, expr in params:
        env[p] = kit.value(expr, env)
    net = dict(zip(ports, pins))
    out = {}
    for d, nodes, model, dp in devs:
        size = {k: kit.value(v, env) * (1 if k == "ng" else 1e6) for k, v in dp.items()}
        out[d] = ([net.get(n, f"{name}_{n}") for n in nodes], model, size)
    return out


_bank = kit.read_subckts(os.path.join(kit.ROOT, "spice", BANK + ".sp"))[BANK]
PORTS, INSTS = _bank[0], _bank[3]
assert all(i[2] in UNITS for i in INSTS), "the bank holds only its units (no wire estimates)"


# ----------------------------------------------------------------------------- devices
C = kit.Canvas(BANK)


class AxisMos(kit.Mos):
    """kit.Mos centred on the axis: its finger w / ng on the 10 nm grid, the active from -h/2
    to h/2, one gate bar above it; the two terminals' bars at +-yb."""

    def __init__(self, kind, w, l, ng, x):
        self.wf = kit.snap(w / ng)
        super().__init__(C, kind, self.wf * ng, l, ng, x, -self.wf / 2)
        self.h, self.y1, self.y2 = self.wf, -self.wf / 2, self.wf / 2

    def gate(self, xl):
        """the gate bar above the fingers, its Metal1 reaching x = xl; returns its centre line y"""
        yc, x1, x2 = super().gate(+1)
        if xl - 0.2 < x1 or xl + 0.2 > x2:
            C.rect("M1", min(x1, xl - 0.2), yc - 0.13, max(x2, xl + 0.2), yc + 0.13)
        return yc

    def bar(self, parity, y, xl, xr):
        """Metal2 bar at y over the strips of one parity (0 even, 1 odd) through Via1, from
        xl to xr at least, and at least 0.5 um long from xl"""
        super().bar(parity, y, xl, max(xr, xl + 0.5))

    def yb(self):
        """the two terminals' bar lines +-yb: inside the finger, their pads 0.21 um apart"""
        assert self.h >= 1.0, f"a {self.h:.2f} um finger is too short for its two via stacks"
        return max(self.h / 4, 0.31)


# ----------------------------------------------------------------------------- plan
DEV = [(i, unit_devices(i)) for i in INSTS]
SW_H = [kit.snap(d["xmsw"][2]["w"] / d["xmsw"][2]["ng"]) for i, d in DEV if i[2] == "cap_unit"]
SH_H = [kit.snap(d[k][2]["w"] / d[k][2]["ng"]) for i, d in DEV for k in ("xmsh", "xmsw")
        if i[2] in ("cap_unit", "term_unit") and k in d and d[k][1].endswith("pmos")]
PLATES = [d[k][2]["w"] for i, d in DEV for k in d if d[k][1] == "cap_cmim"]
H = max(SW_H + SH_H)
Y_NT = H / 2 + 1.3                 # n-well tap rows and the vdd lines (Metal4)
Y_PD = Y_NT + 1.6                  # the pull-downs' active
Y_VSS = Y_PD + 0.15                # vss lines (Metal4) over the pull-downs' sources and taps
Y_CAP = Y_VSS + 2.4                # the largest cmim plate from here outwards
Y_R0 = Y_VSS + 2.0                 # rppd bodies from here outwards
RAIL = 2.0                         # p and n rails (TopMetal1), width
Y_TOP = Y_CAP + kit.snap(max(PLATES))  # every plate ends here, next to its rail: short straps
Y_P = Y_TOP + 0.6 + 0.6 + RAIL / 2
SEG = Y_P - RAIL / 2 - 1.0 - Y_R0  # longest straight rppd segment
GAP = 1.4                          # between rppd segments
JOIN = []                          # (x1, x2): Metal4 joins on the axis (shared gate nets)
LABELLED = set()


def gate_label(net, x):
    if net not in LABELLED:
        C.label("M3", net, x, 0.0)
        LABELLED.add(net)


def cmim(side, x, s):
    """cmim of side `side` with its MIM from x and ending at Y_TOP on side s, its top plate
    strapped (TopMetal1) to that side's rail; returns the y of its bottom-plate tab's via"""
    side = kit.snap(side)
    cell = C.pcell("cmim", w=kit.fmt(side), l=kit.fmt(side))
    C.place(cell, x, Y_TOP - side, s)
    # the strap overlaps the PCell's own top plate, which its via array insets by up to 0.6 um
    tm = next(sh.box for sh in cell.shapes(C.ly.layer(*kit.LAYERS["TM1"])).each())
    C.rect("TM1", x + tm.left * 1e-3, s * (Y_TOP - side / 2), x + tm.right * 1e-3, s * Y_P)
    return Y_TOP - side - 1.1


def tab(x, y, s):
    """the bottom plate's tab (Metal5) at x down to an inner-node lane's via stack at y"""
    C.rect("M5", x - 0.31, s * (y - 0.31), x + 0.31, s * (y + 1.1))
    C.via("M3", "M5", x, s * y)


def to_rail(x, y, s, lo="M1"):
    """from a pad at (x, s*y) on metal lo to the rail of side s: Metal3 lane, via stack up"""
    if lo != "M3":
        C.via(lo, "M3", x, s * y)
    C.vwire("M3", x, s * y, s * Y_P)
    C.via("M3", "TM1", x, s * Y_P)


def rppd_chain(w, l, x, s):
    """an rppd body of l um as an odd number of straight segments in series on side s, from
    Y_R0 outwards, segment k at x + k (w + GAP); its near end (the first segment's axis-side
    pad) is returned as (x, y), its far end (the last segment's outer pad) goes to the rail"""
    w = kit.snap(w)
    n = max(1, math.ceil(l / SEG - 1e-9))
    n += 1 - n % 2
    ls = kit.snap(l / n)
    lens = [ls] * (n - 1) + [kit.snap(l - ls * (n - 1), 0.005)]
    for k, lk in enumerate(lens):
        xk = x + k * (w + GAP)
        C.place(C.pcell("rppd", w=kit.fmt(w), l=kit.fmt(lk), b=0), xk, Y_R0, s)
        if k:       # join to the previous segment: outer ends after an even k's start, else inner
            yj = Y_R0 + (lens[k - 1] + 0.28 if k % 2 else -0.28)
            C.rect("M1", xk - GAP - 0.2, s * (yj - 0.15), xk + 0.2, s * (yj + 0.15))
    xe = x + (n - 1) * (w + GAP) + w / 2
    to_rail(xe, Y_R0 + lens[-1] + 0.28, s)
    return (x + w / 2, Y_R0 - 0.28), x + n * (w + GAP) - GAP


def ntap_rows(x1, x2, xv):
    """n-well around an axis PMOS from x1 to x2, tap rows above and below, vdd via at xv"""
    C.rect("NWell", x1 - 0.6, -(Y_NT + 0.9), x2 + 0.6, Y_NT + 0.9)
    for s in (+1, -1):
        C.place(C.pcell("ntap1", w=kit.fmt(kit.snap(x2 - x1)), l="1u"), x1, Y_NT - 0.5, s)
        C.via("M1", "M4", xv, s * Y_NT)


def shunt(devs, rp, m, x):
    """a switched loss branch (rppd rp - PMOS m on the axis - rppd rn) from x; returns its
    right edge and the gate lane's x"""
    (_, _, sr), (mn, _, sm) = devs[rp], devs[m]
    sw = AxisMos("pmos", sm["w"], sm["l"], int(sm["ng"]), x)
    yb = sw.yb()
    xg = max(sw.x2, x + kit.snap(sr["w"])) + 0.6          # gate lane right of the switch
    yg = sw.gate(xg)
    C.via("M1", "M3", xg, yg, pad_lo=False)
    C.vwire("M3", xg, -0.3, yg)
    gate_label(mn[1], xg)
    right = xg
    for s, par in ((+1, 0), (-1, 1)):
        (xa, ya), xr = rppd_chain(sr["w"], sr["l"], x, s)
        sw.bar(par, s * yb, xa - 0.2, xa + 0.2)
        C.via("M2", "M3", xa, s * yb)
        C.via("M1", "M3", xa, s * ya)
        C.vwire("M3", xa, s * yb, s * ya)
        right = max(right, xr)
    ntap_rows(x - 0.2, xg + 0.5, xg)
    return right + 0.4, xg


def cap_unit(devs, x):
    """a switched cap unit from x: the switched pair, then its shunt loss; returns the
    column's right edge and the en lane's x"""
    nodes, _, sw = devs["xmsw"]
    x_en, x_x = x + 4.37, x + 7.09
    m = AxisMos("nmos", sw["w"], sw["l"], int(sw["ng"]), x + 1.0)
    wa = max(kit.snap(devs["xcp"][2]["w"]) + 1.2, 8.0, m.x2 - x + 1.0)
    yb = m.yb()
    yg = m.gate(x_en)
    C.via("M1", "M3", x_en, yg, pad_lo=False)
    pd = devs["xmpx"][2]
    for s, par, c in ((+1, 0, "xcp"), (-1, 1, "xcn")):
        # switch terminal (x above, y below) -> inner-node lane -> bottom-plate tab
        m.bar(par, s * yb, x_x - 0.2, x_x + 0.2)
        C.via("M2", "M3", x_x, s * yb)
        yt = cmim(kit.snap(devs[c][2]["w"]), x + 0.6, s)
        C.vwire("M3", x_x, s * yb, s * yt)
        tab(x_x, yt, s)
        # weak pull-down: drain on the lane, gate on the en lane, source to the tap
        C.place(C.pcell("nmos", w=kit.fmt(pd["w"]), l=kit.fmt(pd["l"]), ng=1), x + 1.5, Y_PD, s)
        C.via("M1", "M3", x_x, s * (Y_PD + 0.15))
        C.rect("GatPoly", x_en - 0.3, s * (Y_PD + 0.4), x_en + 0.3, s * (Y_PD + 0.9))
        C.sq("Cont", x_en, s * (Y_PD + 0.7), 0.16)
        C.rect("M1", x_en - 0.2, s * (Y_PD + 0.55), x_en + 0.2, s * (Y_PD + 0.85))
        C.via("M1", "M3", x_en, s * (Y_PD + 0.7), pad_lo=False)
        C.place(C.pcell("ptap1", w="1u", l="1u"), x, Y_VSS - 0.5, s)
        C.rect("M1", x + 0.5, s * (Y_PD + 0.02), x + 1.73, s * (Y_PD + 0.28))
        C.via("M1", "M4", x + 0.5, s * Y_VSS)
    C.vwire("M3", x_en, -(Y_PD + 0.7), Y_PD + 0.7)
    gate_label(nodes[1], x_en)
    right, _ = shunt(devs, "xrsp", "xmsh", x + wa + 2.0)
    return right, x_en


def cap_fixed(devs, x):
    """two antiparallel cmim (upper: top plate p, lower: top plate n), each bottom plate
    crossing the axis to the other rail, and the rppd p - n across the axis"""
    side = kit.snap(devs["xca"][2]["w"])
    x_l = (x + 1.5, x + 2.5)
    for s, xl in ((+1, x_l[0]), (-1, x_l[1])):
        yt = cmim(side, x + 0.6, s)
        tab(xl, yt, s)
        C.vwire("M3", xl, s * yt, -s * Y_P)
        C.via("M3", "TM1", xl, -s * Y_P)
    _, _, r = devs["xrs"]
    w, l = kit.snap(r["w"]), kit.snap(r["l"])
    assert l / 2 + 0.5 < Y_R0, "the fixed unit's rppd is drawn straight across the axis"
    xr = x + side + 1.2 + 1.5
    C.place(C.pcell("rppd", w=kit.fmt(w), l=kit.fmt(l), b=0), xr, -l / 2)
    for s in (+1, -1):
        to_rail(xr + w / 2, l / 2 + 0.28, s)
    return xr + w + 1.5


def term_fixed(devs, x):
    """two rppd halves p - mid - n; mid joins the near ends across the axis"""
    _, _, r = devs["xrp"]
    for s in (+1, -1):
        (xa, ya), right = rppd_chain(r["w"], r["l"], x, s)
        C.via("M1", "M3", xa, s * ya)
    C.vwire("M3", xa, -ya, ya)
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
        C.via("M3", "M4", x1, 0.0)
        C.via("M3", "M4", x2, 0.0)
        C.hwire("M4", x1, x2, 0.0)
    xa, xb = -3.0, x
    for s, net in ((+1, "p"), (-1, "n")):
        C.hwire("TM1", xa, xb, s * Y_P, RAIL)
        C.label("TM1", net, xa + 1.5, s * Y_P)
        C.hwire("M4", xa, xb, s * Y_VSS, 0.8)
        C.hwire("M4", xa, xb, s * Y_NT, 0.8)
    C.label("M4", "vss", xa + 0.5, Y_VSS)
    C.label("M4", "vdd", xa + 0.5, Y_NT)
    # the lower vss and vdd lines join the upper ones at both ends (Metal5 straps)
    for xs, y in ((xa + 0.4, Y_VSS), (xb - 0.4, Y_VSS), (xa + 1.4, Y_NT), (xb - 1.4, Y_NT)):
        C.vwire("M5", xs, -y - 0.3, y + 0.3, 0.6)
        for s in (+1, -1):
            C.via("M4", "M5", xs, s * y)
    missing = [p for p in PORTS if p not in LABELLED | {"p", "n", "vdd", "vss"}]
    assert not missing, f"ports without a label: {missing}"


build()
bb = C.top.dbbox()
C.write(OUT, png=PNG, size=(1200, int(1200 * bb.height() / bb.width()) + 40))
