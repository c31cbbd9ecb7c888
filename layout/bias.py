"""bias_core layout: the reference mirrors, the tail servo and the power-down switches of PUFFIN-LADDER.

Run with the kit's Python (it has the klayout module):
    $PYTHON_EXE layout/bias.py [out.gds] [--png picture.png]

Every size is read from spice/bias.sp (the bias_core subckt), so a resized device redraws with no
edit here.  One cell, bias_core, with its nine ports labelled: vbo (the servo OTA's output) and
vbt (the tail gate line with the 2 pF and the replica gates) are two nets with a pin each, joined
only outside the cell (spice/puffin_core.sp), so that the servo's loop bench can break the drawn
loop between them.

Floorplan (x along the block, y up):

    vdd rail (Metal4) over the n-well tap row
    PMOS band:  vpl mirror (two rows) | OTA pair, vpl/vbp pull-ups | vdi and vbp diodes | pd switches
    channel:    one Metal4 track per signal net
    NMOS band:  reference mirror (two rows) | vbs diodes, OTA load | tail replica | pd switches | xmi
    vss rail (Metal4) over the substrate tap row                   rppd divider | 2 pF cmim

Each device is drawn as unit PCells, one per finger (or per finger pair in the reference's upper
row), at one pitch in a row.  Matching: the reference mirror's lower (current-setting) row and its
upper row are common centroid (B C A C B), each upper unit stacked on the lower unit whose drain
is its source; the tail replica and its sink (T S T T S T), the servo OTA's pair (A B B A), its
load and the vcn divider's segments (V T V V T V) likewise; the vpl mirror (2 : 5 : 18 : 1) is
point-symmetric over two rows; every matched row has a dummy at each end, its terminals on the
row's supply.  Wiring: Metal1 inside devices, a Metal2 bar per net across a row, one Metal3 lane
per net at each group's right, up (NMOS) or down (PMOS) to that net's Metal4 track.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import fmt, snap  # noqa: E402

ARGS = sys.argv[1:]
PNG = ARGS.pop(ARGS.index("--png") + 1) if "--png" in ARGS else None
OUT = next((a for a in ARGS if a != "--png"), os.path.join(kit.ROOT, "build", "layout", "bias_core.gds"))

SUB = kit.read_subckts(os.path.join(kit.ROOT, "spice", "bias.sp"))
PORTS = SUB["bias_core"][0]
DEV = {}
for name, nodes, model, par in SUB["bias_core"][3]:
    assert model in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"), \
        f"{name}: {model} is not drawn here (the drawn block carries no wire estimates)"
    DEV[name] = dict(nets=list(nodes), model=model, w=kit.um(par["w"]),
                     l=kit.um(par["l"]), ng=int(par.get("ng", 1)))
MOS = [k for k in DEV if DEV[k]["model"].endswith("mos")]

GAP = 0.7        # between unit actives in a row (pSD 0.31 apart)
ROWGAP = 1.6     # between rows of a group: two gate bars with their Metal2 fit
LP = 0.8         # Metal3 lane and Metal4 track pitch
SEG = 40.0       # longest straight rppd segment
c = kit.Canvas("bias_core")
LANES = []       # [net, x, y_low, y_high, band]: band +1 NMOS (lane up), -1 PMOS (lane down)


# ----------------------------------------------------------------------------- units, patterns
def units(name, nf=1):
    """device name as unit PCells of nf fingers each (source strips outside)"""
    d = DEV[name]
    dn, gn, sn, bn = d["nets"]
    kind = "nmos" if d["model"].endswith("nmos") else "pmos"
    assert bn == ("vss" if kind == "nmos" else "vdd") and d["ng"] % nf == 0, name
    strips = [sn if i % 2 == 0 else dn for i in range(nf + 1)]
    return [dict(dev=name, kind=kind, wf=d["w"] / d["ng"], l=d["l"], nf=nf, strips=strips,
                 gate=gn) for _ in range(d["ng"] // nf)]


def dummy(u):
    """a dummy like unit u, every terminal on the row's supply (LVS drops shorted dummies)"""
    net = "vss" if u["kind"] == "nmos" else "vdd"
    return dict(u, dev=None, strips=[net] * (u["nf"] + 1), gate=net)


def spread(counts):
    """each key counts[k] times, each spread evenly along the sequence"""
    n, used, seq = sum(counts.values()), dict.fromkeys(counts, 0), []
    for i in range(n):
        k = max(counts, key=lambda k: (counts[k] * (i + 1) / n - used[k], counts[k]))
        used[k] += 1
        seq.append(k)
    return seq


def palindrome(counts):
    """common centroid in one row: half of each, mirrored; odd ones in the middle"""
    half = spread({k: v // 2 for k, v in counts.items() if v // 2})
    return half + [k for k, v in counts.items() if v % 2] + half[::-1]


def point_symmetric(counts):
    """two rows, unit (0, i) paired with (1, n-1-i): every pair's centroid is the array's"""
    n, odd = sum(counts.values()) // 2, [k for k, v in counts.items() if v % 2]
    assert len(odd) in (0, 2), "no point-symmetric two-row plan"
    mid = n // 2 if n % 2 else n // 2 - 1          # the two odd units share the middle pair
    seq = spread({k: v // 2 for k, v in counts.items() if v // 2})
    r0, r1 = [None] * n, [None] * n
    for i, k in zip([i for i in range(n) if not (odd and i == mid)], seq):
        r0[i] = r1[n - 1 - i] = k
    if odd:
        r0[mid], r1[n - 1 - mid] = odd
    return r0, r1


def matched(seq, nf=1):
    """a row of units in the order seq (device names), a dummy at each end"""
    pool = {k: units(k, nf) for k in set(seq)}
    us = [pool[k].pop() for k in seq]
    return [dummy(us[0])] + us + [dummy(us[-1])]


def centroid(rows):
    """each device's unit centroid in pitches from the array's centre (x, y): printed"""
    pos = {}
    for r, us in enumerate(rows):
        for i, u in enumerate(us):
            if u["dev"]:
                pos.setdefault(u["dev"], []).append((i - (len(us) - 1) / 2, r - (len(rows) - 1) / 2))
    return {k: (round(sum(p[0] for p in v) / len(v), 3), round(sum(p[1] for p in v) / len(v), 3))
            for k, v in pos.items()}


# ----------------------------------------------------------------------------- rows and lanes
def width(u):
    cell = c.pcell(u["kind"], w=fmt(u["wf"] * u["nf"]), l=fmt(u["l"]), ng=u["nf"])
    return max(s.box.right for s in cell.shapes(c.lay["Activ"]).each()) * 1e-3


def row(us, x, y, pitch=None):
    """the units at one pitch from x, actives from y; returns [(unit, Mos)]"""
    ws = [width(u) for u in us]
    pitch = pitch or max(ws) + GAP
    return [(u, kit.Mos(c, u["kind"], u["wf"] * u["nf"], u["l"], u["nf"],
                        snap(x + i * pitch + (pitch - GAP - w) / 2), y))
            for i, (u, w) in enumerate(zip(us, ws))]


def wire(placed, side=-1, local=()):
    """a Metal2 bar per strip net inside the actives, the gates of one net joined on Metal1 at
    the side's bar (dummies' gates to their outer strip); returns the Metal2 ends [(net, y,
    x_left, height)] that the group's lanes take.  Local nets get a bar where more than one
    unit has them, and no lane."""
    h, y1 = placed[0][1].h, placed[0][1].y1
    assert all(abs(m.h - h) < 1e-9 and m.y1 == y1 for _, m in placed), "one finger height a row"
    nets = []
    for n in (n for u, _ in placed for n in u["strips"]):
        if n not in nets and (n not in local or sum(n in u["strips"] for u, _ in placed) > 1):
            nets.append(n)
    step = h / len(nets)
    bh = min(0.4, step - 0.22)
    assert bh >= 0.28, f"{nets} do not fit a {h} um finger"
    ends, gates = [], {}
    for i, n in enumerate(nets):
        yb = y1 + step * (i + 0.5)
        xs = [(a + b) / 2 for u, m in placed for j, (a, b) in enumerate(m.strips) if u["strips"][j] == n]
        for xm in xs:
            c.rect("M1", xm - 0.145, yb - 0.16, xm + 0.145, yb + 0.16)
            c.sq("V1", xm, yb, kit.VIA)
        if n in local:
            c.hwire("M2", min(xs) - 0.165, max(xs) + 0.165, yb, bh)
        else:
            ends.append((n, yb, min(xs) - 0.165, bh))
    for i, (u, m) in enumerate(placed):
        s = u.get("side", side)
        yc, xl, xr = m.gate(s)
        if u["dev"] is None:                       # dummy: gate to its outer strip on Metal1
            a, b = m.strips[0] if i == 0 else m.strips[-1]
            e = m.y2 if s > 0 else m.y1
            c.rect("M1", a, min(e, yc), b, max(e, yc))
            c.rect("M1", min(a, xl), yc - 0.13, max(b, xr), yc + 0.13)
        else:
            gates.setdefault((u["gate"], s), []).append((yc, xl, xr))
    spans = sorted((min(t[1] for t in v), max(t[2] for t in v), k) for k, v in gates.items())
    for (n, s), v in gates.items():
        yc, xl, xr = v[0][0], min(t[1] for t in v), max(t[2] for t in v)
        assert not any(o[2] != (n, s) and o[2][1] == s and o[0] < xr and o[1] > xl for o in spans)
        c.rect("M1", xl, yc - 0.13, xr, yc + 0.13)
        c.via("M1", "M2", xr - 0.2, yc, pad_lo=False)
        ends.append((n, yc, xr - 0.4, 0.4))
    return ends


def lanes(ends, placed_rows, band, forbid=()):
    """one Metal3 lane per net right of the group's devices (skipping x within a pitch of
    forbid); every end runs to its lane on Metal2; returns the group's right edge"""
    x = max(m.x2 for r in placed_rows for _, m in r) + 0.7
    xs = {}
    for n, *_ in ends:
        if n not in xs:
            while any(abs(x - f) < LP - 1e-6 for f in forbid):
                x = snap(x + 0.1)
            xs[n], x = x, snap(x + LP)
    for n, y, xl, h in ends:
        c.hwire("M2", xl, xs[n] + 0.2, y, h)
        c.via("M2", "M3", xs[n], y, pad_lo=False)
    for n, xn in xs.items():
        ys = [e[1] for e in ends if e[0] == n]
        LANES.append([n, xn, min(ys), max(ys), band])
    return x


def group(rows, x, y, band, forbid=()):
    """rows [(units, side)] stacked from y at x, wired, with their lanes; returns (right, top)"""
    placed, ends = [], []
    for us, side in rows:
        p = row(us, x, y)
        ends += wire(p, side)
        placed.append(p)
        y = p[0][1].y2 + ROWGAP
    return lanes(ends, placed, band, forbid) + 1.0, y - ROWGAP


def reference(x, y):
    """the reference mirror: lower (current-setting, gates below) and upper (cascode, gates
    above) rows in columns; each column's upper unit stands on the lower unit whose drain is
    its source, joined on Metal1 between the rows"""
    upper = {DEV[k]["nets"][2]: k for k in MOS if DEV[k]["model"].endswith("nmos")
             and DEV[k]["nets"][1] == "ird" and DEV[k]["nets"][2] != "vss"}   # by source
    lower = [k for k in MOS if DEV[k]["nets"][0] in upper and DEV[k]["nets"][1] == "ird"]
    lo = matched(palindrome({k: DEV[k]["ng"] for k in lower}))
    nf = {DEV[upper[DEV[k]["nets"][0]]]["ng"] // DEV[k]["ng"] for k in lower}
    assert len(nf) == 1, "every lower unit carries the same number of upper fingers"
    nf = nf.pop()
    pool = {k: units(k, nf) for k in upper.values()}
    up = [pool[upper[DEV[u["dev"]]["nets"][0]]].pop() if u["dev"] else None for u in lo]
    up = [v or dummy(next(w for w in up if w)) for v in up]
    print("reference mirror, lower row:", " ".join(u["dev"] or "dummy" for u in lo))
    local = {u["strips"][1] for u in lo if u["dev"]}
    pitch = max(width(u) for u in lo + up) + GAP
    pl = row(lo, x, y, pitch)
    pu = row(up, x, pl[0][1].y2 + 1.0, pitch)
    ends = wire(pl, -1, local) + wire(pu, +1, local)
    for (u, ml), (_, mu) in zip(pl, pu):
        if u["dev"] is None:
            continue
        (a0, _), (_, b2) = mu.strips[0], mu.strips[-1]
        yl, (da, db) = mu.y1 - 0.45, ml.strips[1]
        assert a0 < da and db < b2
        c.rect("M1", a0, yl - 0.13, b2, yl + 0.13)                 # the column's node xr
        c.rect("M1", da, ml.y2, db, yl)
        for j in range(0, nf + 1, 2):
            c.rect("M1", mu.strips[j][0], yl, mu.strips[j][1], mu.y1)
    return lanes(ends, [pl, pu], +1) + 1.0, pu[0][1].y2


# ----------------------------------------------------------------------------- passives
def divider(x, y):
    """the vcn divider's rppd as equal straight segments in series, interleaved with a dummy
    at each end; the chain's links on Metal2 above and below, its ends on Metal3 lanes"""
    rs = [k for k in DEV if DEV[k]["model"] == "rppd"]
    w = DEV[rs[0]]["w"]
    n0 = 2 * math.ceil(min(DEV[k]["l"] for k in rs) / SEG / 2)
    sl = min(DEV[k]["l"] for k in rs) / n0
    nseg = {k: 2 * max(1, round(DEV[k]["l"] / sl / 2)) for k in rs}   # even: both ends below
    seq = [None] + palindrome(nseg) + [None]
    print("divider:", " ".join(k or "dummy" for k in seq))
    pitch, pads, at = w + 1.4, {}, {k: [i for i, s in enumerate(seq) if s == k] for k in rs}
    top = y
    for k in rs:
        ls = snap(DEV[k]["l"] / nseg[k], 0.005)
        lens = [ls] * (nseg[k] - 1) + [snap(DEV[k]["l"] - ls * (nseg[k] - 1), 0.005)]
        for i, li in zip(at[k], lens):
            (yb, yt), _ = kit.rppd(c, w, li, x + i * pitch, y)
            pads[i] = (x + i * pitch + w / 2, yb, yt)
            top = max(top, yt)
    for i in (0, len(seq) - 1):
        (yb, yt), _ = kit.rppd(c, w, sl, x + i * pitch, y)
        xm = x + i * pitch + w / 2
        c.via("M1", "M3", xm, yb)
        c.via("M1", "M3", xm, yt)
        LANES.append(["vss", xm, yb, yt, +1])
    links = []                                     # (i, j, side) alternately above and below
    for k in rs:
        links += [(a, b, +1 if n % 2 == 0 else -1) for n, (a, b) in enumerate(zip(at[k], at[k][1:]))]
    done = []
    for a, b, s in sorted(links):
        v = 0
        while any(s2 == s and v2 == v and a2 <= b and b2 >= a for a2, b2, s2, v2 in done):
            v += 1
        done.append((a, b, s, v))
        yl = (top + 0.8 + LP * v) if s > 0 else (y - 0.28 - 0.8 - LP * v)
        for i in (a, b):
            xm, yp = pads[i][0], pads[i][2 if s > 0 else 1]
            c.rect("M1", xm - 0.15, min(yp, yl) - 0.2, xm + 0.15, max(yp, yl) + 0.2)
            c.via("M1", "M2", xm, yl, pad_lo=False)
        c.hwire("M2", pads[a][0] - 0.2, pads[b][0] + 0.2, yl)
    for k in rs:
        for i, net in ((at[k][0], DEV[k]["nets"][0]), (at[k][-1], DEV[k]["nets"][1])):
            c.via("M1", "M3", pads[i][0], pads[i][1])
            LANES.append([net, pads[i][0], pads[i][1], pads[i][1], +1])
    return x + len(seq) * pitch + 1.0, top


def tank(x, y, y_vbt):
    """the servo's dominant-pole cmim (top plate first in the netlist): top plate on a
    TopMetal1 strap to the vbt track, bottom plate (Metal5) down to the vss rail"""
    (k,) = [k for k in DEV if DEV[k]["model"] == "cap_cmim"]
    assert DEV[k]["nets"][1] == "vss"
    side = DEV[k]["w"]
    kit.cmim(c, side, DEV[k]["l"], x, y)
    assert y < y_vbt - 1.0 and y_vbt + 1.0 < y + DEV[k]["l"]
    xv = x - 1.6
    c.rect("TM1", xv - 1.0, y_vbt - 1.0, x + 2.0, y_vbt + 1.0)
    c.via("M4", "TM1", xv, y_vbt)
    c.rect("M5", x, Y_VSS - 0.4, x + side, y)
    for i in range(int(side / 2)):
        c.via("M4", "M5", x + 1.0 + 2 * i, Y_VSS)
    return xv, x + side + 0.6


# ----------------------------------------------------------------------------- build
Y_VSS = 0.0                # vss rail (Metal4) over the substrate tap row
Y_N0 = 1.6                 # NMOS band: the lowest actives

x, t = reference(0.0, Y_N0)
tops = [t]
vbs = sorted(k for k in MOS if DEV[k]["nets"][:3] == ["vbs", "vbs", "vss"])
load = [k for k in MOS if DEV[k]["nets"][2] == "vss" and "oda" in DEV[k]["nets"][:2]]
tail = [k for k in MOS if DEV[k]["nets"][1:3] == ["vbt", "vss"] and DEV[k]["l"] > 0.15]
pdn = [k for k in MOS if DEV[k]["nets"][1] == "pd" and DEV[k]["model"].endswith("nmos")]
pdp = [k for k in MOS if DEV[k]["nets"][1] in ("pd", "pdb") and DEV[k]["model"].endswith("pmos")]
(xmi,) = [k for k in MOS if DEV[k]["nets"][1] == "vcn"]
mirror = [k for k in MOS if DEV[k]["nets"][1] == "vpl"]
pair = [k for k in MOS if DEV[k]["nets"][2] == "ots"]
print("tail replica:", " ".join(palindrome({k: DEV[k]["ng"] for k in tail})))
for rows in ([(matched(vbs), -1), (matched(palindrome({k: 1 for k in load})), -1)],
             [(matched(palindrome({k: DEV[k]["ng"] for k in tail})), -1)],
             [([u], -1) for k in pdn for u in units(k, DEV[k]["ng"])],
             [(units(xmi, DEV[xmi]["ng"]), -1)]):
    x, t = group(rows, x, Y_N0, +1)
    tops.append(t)
X_N = x
NLANES = [ln[1] for ln in LANES if ln[0] != "vss"]

NETS = []                  # the channel's tracks: the nets of the NMOS lanes, then the rest
for n in [ln[0] for ln in LANES] + [n for k in DEV for n in DEV[k]["nets"]]:
    NETS += [] if n in NETS + ["vss", "vdd"] or n.startswith("xr") else [n]
Y_C0 = max(tops) + 1.2
Y_T = {n: Y_C0 + LP * i for i, n in enumerate(NETS)}
Y_P0 = Y_C0 + LP * (len(NETS) - 1) + 1.4   # PMOS band

pool = {k: units(k) for k in mirror}
rows_v = [[pool[k].pop() for k in r] for r in point_symmetric({k: DEV[k]["ng"] for k in mirror})]
rows_v = [[dummy(r[0])] + r + [dummy(r[0])] for r in rows_v]
print("vpl mirror:", [[u["dev"] for u in r] for r in rows_v], "centroids:", centroid(rows_v))
pr = matched(palindrome({k: DEV[k]["ng"] for k in pair}))
for u in pr:                                        # the two gates on opposite sides
    u["side"] = +1 if u["dev"] in (pair[0], None) else -1
print("OTA pair:", " ".join(u["dev"] or "dummy" for u in pr))
sw_p = sorted(pdp, key=lambda k: DEV[k]["w"])       # the small pull-ups above the pair
diodes = [k for k in MOS if DEV[k]["model"].endswith("pmos") and DEV[k]["nets"][0] == DEV[k]["nets"][1]
          and k not in mirror]
x, ptops = 0.0, []
for rows in ([(r, -1) for r in rows_v],
             [(pr, -1)] + [(units(k, DEV[k]["ng"]), -1) for k in sw_p if DEV[k]["nets"][1] == "pdb"],
             [(units(k, DEV[k]["ng"]) if DEV[k]["ng"] > 1 else matched([k]), -1) for k in diodes],
             [(units(k, DEV[k]["ng"]), -1) for k in sw_p if DEV[k]["nets"][1] == "pd"]):
    x, t = group(rows, x, Y_P0, -1, NLANES)
    ptops.append(t)
X_P = x
Y_NT = max(ptops) + 1.2    # n-well tap row; vdd rail over it
Y_VDD = Y_NT
XB = max(X_N, X_P)

# passives right of the bands
xv, x_end = tank(divider(XB + 3.0, Y_VSS + 2.2)[0] + 2.0, Y_VSS + 2.0, Y_T["vbt"])
LANES.append(["vbt", xv, Y_T["vbt"], Y_T["vbt"], 0])

# lanes to their tracks and rails, tracks, rails, taps, wells
ends = {}
for n, xl, y1, y2, band in LANES:
    if n == "vss":
        y1 = Y_VSS
    elif n == "vdd":
        y2 = Y_VDD
    else:
        y1, y2 = min(y1, Y_T[n]), max(y2, Y_T[n])
        ends.setdefault(n, []).append(xl)
    if band:
        c.vwire("M3", xl, y1, y2)
        c.via("M3", "M4", xl, {"vss": Y_VSS, "vdd": Y_VDD}[n] if n in ("vss", "vdd") else Y_T[n])
for n, xs in ends.items():
    c.hwire("M4", min(xs) - 0.3, max(max(xs) + 0.3, min(xs) + 1.0), Y_T[n])
    if n in PORTS:
        c.label("M4", n, min(xs), Y_T[n])
c.hwire("M4", -1.0, x_end, Y_VSS, 1.0)
c.hwire("M4", -1.0, X_P, Y_VDD, 1.0)
c.label("M4", "vss", -0.5, Y_VSS)
c.label("M4", "vdd", -0.5, Y_VDD)
c.place(c.pcell("ptap1", w=fmt(snap(XB)), l="1u"), 0.0, Y_VSS - 0.5)
c.place(c.pcell("ntap1", w=fmt(snap(X_P)), l="1u"), 0.0, Y_NT - 0.5)
for xe, y in ((XB, Y_VSS), (X_P, Y_VDD)):       # tap vias clear of the lanes' vias
    for xt in (0.5 + 3 * i for i in range(int(xe / 3))):
        if not any(abs(xt - ln[1]) < 1.0 for ln in LANES):
            c.via("M1", "M4", xt, y)
c.rect("NWell", -0.6, Y_P0 - 1.0, X_P + 0.6, Y_NT + 1.1)
missing = [p for p in PORTS if p not in ends and p not in ("vdd", "vss")]
assert not missing, f"ports without a label: {missing}"
bb = c.top.dbbox()
c.write(OUT, PNG, (1200, int(1200 * bb.height() / bb.width()) + 40))
