"""out_follower layout: the two output source followers of PUFFIN-LADDER, their sinks and the
power-down clamps.

Run with the kit's Python (it has the klayout module):
    $PYTHON_EXE layout/out_follower.py [out.gds] [--png picture.png]

Every size is read from spice/out_follower.sp (kit.read_subckts): the follower (xmfp/xmfn),
the sink (xmsp/xmsn) and the clamp (xmpdp/xmpdn), so a resized device redraws with no edit
here.  The kit's PCells (SG13_dev: nmos, ptap1) are placed with layout/kit.py and joined by
straight wires.

Floorplan (y = 0 is the differential axis; the p side above it, the n side its mirror image,
so inp/inn, outp/outn and each side's devices and wires are mirror images):

    inp (Metal5 stub) -- one via stack at the middle of the follower's gate bar
    follower: 64 fingers in one row; gate bar on the outer edge, away from every other net
    outp pin bar (Metal4)                                         | clamp (outp - vocm, gate pd)
    sink: the 96 units as rows under the follower, gates toward the axis
  ===== vbs: the innermost rows' gate bars joined on the axis, the outer rows' by Metal3 at the
        array's ends; one line for both sides                    | vocm, pd (Metal3 lanes)
    (mirror image: sink, outn bar, follower, inn)

Metal use: Metal1 inside devices and for the gate bars; Metal2 bars across the fingers; Metal3
the outp straps from the follower's sources down through every sink row (the DC path), the vbs
straps and the clamp's lanes; Metal4 the vdd rail over each follower, one vss plate over both
sinks and the axis, the outp/outn pin bars; Metal5 the vdd joins at the ends and the gate stubs.

Current (0.8 mA per side at the floor, 4.4 mA at fast_hot): allowed half the kit's maxima,
1 mA/um on Metal2..Metal5, 0.18 mA in a 0.16 um Metal1 strip, 0.2 mA a via.  At 4.4 mA an
inner follower source strip carries 0.14 mA, a sink drain strip 0.09 mA, each of the eight
0.8 um outp straps 0.55 mA (0.69 mA/um), each 2-via crossing at most 0.28 mA (0.14 a via);
the 5.6 um vdd rail takes its side's 4.4 mA from either end (0.79 mA/um) and the two 2.4 um
Metal5 joins the other side's 4.4 mA if the level above feeds one rail only.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ARGS = sys.argv[1:]
PNG = ARGS.pop(ARGS.index("--png") + 1) if "--png" in ARGS else None
ARGS = [a for a in ARGS if a != "--png"]
OUT = ARGS[0] if ARGS else os.path.join(kit.ROOT, "build", "layout", "out_follower.gds")

# ----------------------------------------------------------------------------- netlist
PORTS, _, _, DEVS = kit.read_subckts(os.path.join(kit.ROOT, "spice", "out_follower.sp"))["out_follower"]
DEV = {d[0]: d for d in DEVS}
W = lambda d: kit.um(d[3]["w"])
L = lambda d: kit.um(d[3]["l"])
NG = lambda d: int(d[3].get("ng", "1"))
F, S, CL = DEV["xmfp"], DEV["xmsp"], DEV["xmpdp"]
for a, b in (("xmfp", "xmfn"), ("xmsp", "xmsn"), ("xmpdp", "xmpdn")):
    assert DEV[a][3] == DEV[b][3], f"{a} and {b} differ: the two sides are drawn as mirror images"
assert not any(x.startswith("xw") for x in DEV), "estimated wire loads left in the netlist"

c = kit.Canvas("out_follower")


def width(d, ng=None):
    """active width of an nmos PCell of device d's finger size (ng fingers)"""
    ng = ng or NG(d)
    cell = c.pcell("nmos", w=kit.fmt(W(d) / NG(d) * ng), l=kit.fmt(L(d)), ng=ng)
    return max(s.box.right for s in cell.shapes(c.ly.layer(8, 0)).each() if s.is_box()) * 1e-3 + 0.07


# the sink's units fold into the fewest rows that fit under the follower (96 -> 3 rows of 32)
FW = width(F)
ROWS = next(r for r in range(1, NG(S) + 1) if NG(S) % r == 0 and width(S, NG(S) // r) <= FW)
SNG = NG(S) // ROWS
SW = width(S, SNG)
HF, HS, HC = W(F) / NG(F), W(S) / NG(S), W(CL) / NG(CL)

# ----------------------------------------------------------------------------- plan (p side)
TAP = 1.0                                    # ptap strips at both ends, 1 um wide
FX1 = TAP + 1.0                              # follower's left active edge
FX2 = FX1 + FW
SX1 = kit.snap(FX1 + (FW - SW) / 2)          # sink rows centred under the follower
SX2 = SX1 + SW
RTAP = FX2 + 1.0                             # right ptap strip
XC = FX2 + 4.5                               # clamp column (beside the right tap)
XE = XC + 2.2                                # right edge of the pin bars
Y0 = 0.9                                     # innermost sink row: its gate bar 0.35 below
RP = HS + 1.2                                # sink row pitch (gate bar and spacing between)
Y_ROW = [Y0 + k * RP for k in range(ROWS)]
S_TOP = Y_ROW[-1] + HS
Y_VSS = S_TOP + 0.3                          # vss plate edge (it spans the axis)
Y_OUT = Y_VSS + 1.1                          # outp pin bar (0.8 um; > 0.6 um from the plate)
Y_F = Y_OUT + 1.2                            # follower's active bottom
NB = 2 * max(1, round(HF / 3.0))             # follower bars: outp, vdd, outp, vdd (from below)
Y_FB = [Y_F + (k + 0.5) * HF / NB for k in range(NB)]
Y_FO, Y_FV = Y_FB[0::2], Y_FB[1::2]          # the top bar is vdd: outp kept off the gate bar
Y_VDD = (Y_F + 0.3, Y_FV[-1] + 0.45)         # vdd rail over the follower
Y_G = Y_F + HF + 0.35                        # follower gate bar (Metal1 centre line)
NO = 8                                       # outp straps: 4.4 mA / 8 = 0.55 mA each
P = SW / NO
X_O = [SX1 + (i + 0.5) * P for i in range(NO)]
X_V = [min(max(SX1 + i * P, SX1 + 0.45), SX2 - 0.45) for i in range(NO + 1)]
X_VBS = (SX1 - 1.0, SX2 + 1.0)               # vbs straps at the sink array's ends
X_PD, X_CM = XC - 1.6, XC - 0.7              # the clamps' pd and vocm lanes


def vrow(lo, hi, x, y, n=2, top_pad=False):
    """n vias in a row (0.41 um pitch) on every level from metal lo up to hi at (x, y), with a
    pad on each metal in between (and on hi if top_pad): the lowest metal is a bar or strap"""
    i, j = kit.METALS.index(lo), kit.METALS.index(hi)
    span = (n - 1) * 0.41
    for k in range(i, j):
        for m in range(n):
            c.sq(kit.VIAS[k], x - span / 2 + m * 0.41, y, kit.VIA)
    for k in range(i + 1, j + 1 if top_pad else j):
        c.rect(kit.METALS[k], x - span / 2 - 0.2, y - 0.2, x + span / 2 + 0.2, y + 0.2)


def side(s):
    """one side: s = +1 the p side above the axis, s = -1 the n side (its mirror image)"""
    my = lambda y, h=0.0: y if s > 0 else -(y + h)   # lower edge of a box [y, y + h] mirrored
    # follower: even strips vdd (drain; the outer ones), odd strips outp (source)
    fol = kit.Mos(c, "nmos", W(F), L(F), NG(F), FX1, my(Y_F, HF))
    yg, gx1, gx2 = fol.gate(s)                    # gate bar on the outer edge
    for y in Y_FO:
        fol.bar(1, s * y, h=0.5)
    for y in Y_FV:
        fol.bar(0, s * y, h=0.5)
    c.rect("M4", -0.75, s * Y_VDD[0], RTAP + TAP + 0.75, s * Y_VDD[1])
    for x in X_V + [FX1 + 0.6, FX2 - 0.6]:
        for y in Y_FV:
            vrow("M2", "M4", x, s * y)
    # gate: one via stack at the bar's middle, a short Metal5 stub outwards (the pin)
    xg = kit.snap((gx1 + gx2) / 2)
    c.via("M1", "M5", xg, yg, pad_lo=False)
    c.rect("M5", xg - 0.3, yg - s * 0.2, xg + 0.3, yg + s * 1.4)
    c.label("M5", "inp" if s > 0 else "inn", xg, yg + s * 1.1)
    # sink rows: even strips vss (source; the outer ones), odd strips outp (drain);
    # each row's gate bar toward the axis, extended on Metal1 to the vbs straps
    for y0 in Y_ROW:
        row = kit.Mos(c, "nmos", W(S) / ROWS, L(S), SNG, SX1, my(y0, HS))
        ygs, _, _ = row.gate(-s)
        c.hwire("M1", X_VBS[0], X_VBS[1], ygs, 0.26)
        for x in X_VBS:
            c.via("M1", "M3", x, ygs)
        row.bar(0, s * (y0 + 0.25 * HS), h=0.5)      # vss bar, by the gate
        row.bar(1, s * (y0 + 0.75 * HS), h=0.5)      # outp bar
        for x in X_V:
            vrow("M2", "M4", x, s * (y0 + 0.25 * HS))
        for x in X_O:
            vrow("M2", "M3", x, s * (y0 + 0.75 * HS))
    # outp straps: the follower's source bars down through every sink row (the DC path)
    for x in X_O:
        c.vwire("M3", x, s * (Y_ROW[0] + 0.75 * HS - 0.25), s * (Y_FO[-1] + 0.25), 0.8)
        for y in Y_FO:
            vrow("M2", "M3", x, s * y)
        vrow("M3", "M4", x, s * Y_OUT)
    c.hwire("M4", X_O[0] - 0.4, XE, s * Y_OUT, 0.8)  # outp pin bar, to the clamp and the edge
    c.label("M4", "outp" if s > 0 else "outn", XE - 0.4, s * Y_OUT)
    # clamp outp - vocm (gate pd), centred on the pin bar: strip 0 vocm, strip 1 outp
    cl = kit.Mos(c, "nmos", W(CL), L(CL), NG(CL), XC, my(Y_OUT - HC / 2, HC))
    ygc, _, _ = cl.gate(-s)
    (a0, b0), (a1, b1) = cl.strips[0], cl.strips[-1]
    c.hwire("M1", X_CM, b0, s * Y_OUT, 0.26)
    c.via("M1", "M3", X_CM, s * Y_OUT)
    c.hwire("M1", a1, XC + 1.4, s * Y_OUT, 0.26)
    c.via("M1", "M4", XC + 1.4, s * Y_OUT)
    c.hwire("M1", X_PD, XC + 0.4, ygc, 0.26)
    c.via("M1", "M3", X_PD, ygc)
    return yg, ygc, Y_ROW[-1] - 0.35


def build():
    yg, ygc, ygs_top = side(+1)
    side(-1)
    # vbs: the innermost rows' gate bars as one Metal1 line on the axis, the straps at the ends
    c.rect("M1", X_VBS[0] - 0.2, -(Y0 - 0.22), X_VBS[1] + 0.2, Y0 - 0.22)
    for x in X_VBS:
        c.vwire("M3", x, -ygs_top - 0.2, ygs_top + 0.2, 0.4)
    c.label("M3", "vbs", X_VBS[0], 0.0)
    # vss: one Metal4 plate over both sinks and the axis; ptap strips at both ends into it
    c.rect("M4", -0.3, -Y_VSS, RTAP + TAP + 0.3, Y_VSS)
    ht = Y_F + HF
    for xt in (0.0, RTAP):
        c.place(c.pcell("ptap1", w=kit.fmt(TAP), l=kit.fmt(2 * ht)), xt, -ht)
        for y0 in Y_ROW:
            for s in (+1, -1):
                c.via("M1", "M4", xt + TAP / 2, s * (y0 + HS / 2))
    c.label("M4", "vss", 0.5, 0.0)
    # vdd: the two rails joined by Metal5 at both ends (2.4 um each, 3 x 5 vias a rail: 0.15 mA
    # a via with 2.2 mA through each join)
    for x in (TAP / 2, RTAP + TAP / 2):
        c.vwire("M5", x, -Y_VDD[1], Y_VDD[1], 2.4)
        for s in (+1, -1):
            for y in (Y_VDD[0] + 0.5, sum(Y_VDD) / 2, Y_VDD[1] - 0.5):
                vrow("M4", "M5", x, s * y, n=5)
    c.label("M4", "vdd", 0.5, (Y_VDD[0] + Y_VDD[1]) / 2)
    # the clamps' lanes across the axis: vocm (their sources) and pd (their gates)
    c.vwire("M3", X_CM, -Y_OUT, Y_OUT, 0.4)
    c.vwire("M3", X_PD, -ygc, ygc, 0.4)
    c.label("M3", "vocm", X_CM, 0.0)
    c.label("M3", "pd", X_PD, 0.0)
    c.write(OUT, png=PNG, size=(640, 560))


build()
