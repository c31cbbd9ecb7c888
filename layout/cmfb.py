"""cmfb layout: the common-mode loop of PUFFIN-LADDER drawn as one cell, with the follower boost
it instantiates (follower_boost, in the same file).

Run with the kit's Python (it has the klayout module):
    $PYTHON_EXE layout/cmfb.py [out.gds] [--png picture.png]

Every size is read from spice/cmfb.sp (w, l and ng of each MOS, w and l of each cap_cmim), so a
resized device redraws with no edit here; the finger order of the matched groups and the place
of each device are this script's.  Drawn with layout/kit.py from the kit's PCells (SG13_dev:
nmos, pmos, cmim, ptap1, ntap1).

Floorplan (y up):

    cap_cmim xc1..xc4 in 2 x 2: top plates (TopMetal1, pgate) joined by a cross in the gaps,
    which comes down to pgate's track; bottom plates (Metal5, vdd) by straps at both sides and
    a band over the vdd line
    -- vdd line (Metal4) over the n-well tap row ---------------------------------------
    PMOS  boost: xmpd3 xmk xmd xmo | xmpd1 xmt | xm7/xm8 above the input pair xm1/xm2
    -- channel: one Metal4 track per net, gates and drains reach it on Metal3 lanes -------
    NMOS  boost: xmpd1 xmpd2 xmx   | xmpd2 xmr xms | xm3/xm4, xm5/xm6, xm3/xm4 (three rows)
    -- vss line (Metal4) over the substrate tap row ------------------------------------

Matching: the input pair and the PMOS mirror are each one row of fingers A A B B B B A A
(sources at both ends, a dummy finger beyond each end, all its terminals on the end net); the
NMOS mirror is three rows on one axis, xm3/xm4 A A B B B B A A above and below (mirrored) and
the 3/8 copies xm5/xm6 A B B A A B between them, every finger a 1 um unit, so the copies share
the diodes' centroid.  The matched columns of the pair and of the NMOS mirror share one axis,
and d1, d2 and d3 run straight between them on Metal3 across the channel.  Metal use: Metal1
inside devices and gate bars, Metal2 bars across fingers, Metal3 vertical lanes, Metal4 tracks
and supply lines, Metal5 the plates' vdd, TopMetal1 pgate's plates.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

ARGS = sys.argv[1:]
PNG = ARGS.pop(ARGS.index("--png") + 1) if "--png" in ARGS else None
ARGS = [a for a in ARGS if a != "--png"]
OUT = ARGS[0] if ARGS else os.path.join(kit.ROOT, "build", "layout", "cmfb.gds")

# ----------------------------------------------------------------------------- netlist
SUB = kit.read_subckts(os.path.join(kit.ROOT, "spice", "cmfb.sp"))
PORTS = SUB["cmfb"][0]
DEV, CAPS = {}, []


def take(devs, prefix, net):
    """cmfb's devices with its own net names; a subckt it instantiates is taken in whole"""
    for inst, nodes, model, par in devs:
        nodes = [net.get(n, n) for n in nodes]
        if model in SUB:
            take(SUB[model][3], inst + ".", dict(zip(SUB[model][0], nodes)))
        elif model.startswith("sg13_lv_"):
            DEV[prefix + inst] = dict(zip("dgsb", nodes), kind=model[8:], w=kit.um(par["w"]),
                                      l=kit.um(par["l"]), ng=int(par.get("ng", 1)))
        elif model == "cap_cmim":
            CAPS.append((nodes, kit.um(par["w"]), kit.um(par["l"])))
        else:
            raise SystemExit(f"{inst}: {model} is not drawn (no wire estimate in a drawn block)")


take(SUB["cmfb"][3], "", {})
assert all(d["b"] == ("vss" if d["kind"] == "nmos" else "vdd") for d in DEV.values())
assert len(CAPS) == 4 and len({c[1:] for c in CAPS}) == 1 and len({tuple(c[0]) for c in CAPS}) \
    == 1 and CAPS[0][0][1] == "vdd", "four equal caps, one top-plate net, bottom plates on vdd"
TOP = CAPS[0][0][0]      # the top plates' net (pgate)

C = kit.Canvas("cmfb")
ANCH = {}                # (net, lane x) -> [(y, "m1" | "m2")]: where the lane takes a via
LEV = (0.35, 1.0)        # gate bars beyond the active edge, level 0 and 1
PITCH = 0.8              # Metal3 lanes


def anchor(net, x, y, kind):
    ANCH.setdefault((net, round(x, 3)), []).append((y, kind))


def width(kind, fw, l, ng):
    """x extent of a MOS PCell's active"""
    cell = C.pcell(kind, w=kit.fmt(fw * ng), l=kit.fmt(l), ng=ng)
    return max(s.box.right for s in cell.shapes(C.ly.layer(8, 0)).each()) * 1e-3 + 0.07


def row(kind, fw, l, fingers, strips, x, y1, gates, exits, lanes):
    """One PCell of len(fingers) fingers fw um wide, its active from (x, y1).  fingers: each
    finger's gate net; strips: each source/drain strip's net (a finger whose gate and strips are
    all one net is a dummy, tied beside the first gate net's bar); gates: {net: (side, level)},
    side +1 above the active, -1 below; exits: {net: ("in",) a Metal2 bar across the active,
    ("far", side, level) its strips drawn out to a Metal2 bar beyond that edge, ("gate",) drawn
    out to its own gate bar (a diode)}; lanes: {net: x of its Metal3 lane}"""
    m = kit.Mos(C, kind, fw * len(fingers), l, len(fingers), x, y1)
    edge = {1: m.y2, -1: m.y1}
    sx = [(a + b) / 2 for a, b in m.strips]
    fx = [(a + b) / 2 for a, b in m.fingers]
    dummy = [g == strips[i] == strips[i + 1] for i, g in enumerate(fingers)]
    gy = {}
    if len(set(fingers)) == 1 and not any(dummy):          # one gate net: the kit's gate bar
        (net, (side, _)), = gates.items()
        gy[net], xl, xr = m.gate(side)
        C.hwire("M1", min(xl, lanes[net] - 0.2), max(xr, lanes[net] + 0.2), gy[net], 0.26)
        anchor(net, lanes[net], gy[net], "m1")
    else:                                                  # a poly head and contact per finger
        assert l >= 0.4 and len(gates) <= 2, "per-finger gates need long fingers"
        tie = next(iter(gates.values()))[0]
        for net, (side, lev) in list(gates.items()) + [(None, (tie, 0))]:
            idx = [i for i, g in enumerate(fingers) if (dummy[i] if net is None else
                                                          g == net and not dummy[i])]
            yc = edge[side] + side * LEV[lev]
            for i in idx:
                C.rect("GatPoly", m.fingers[i][0], edge[side], m.fingers[i][1], yc + side * 0.19)
                C.sq("Cont", fx[i], yc, 0.16)
            if net is None:                                # dummy: gate to its outer strip
                for i in idx:
                    o = i if i == 0 else i + 1
                    C.rect("M1", m.strips[o][0], edge[side], m.strips[o][1], yc)
                    C.hwire("M1", min(sx[o], fx[i]) - 0.13, max(sx[o], fx[i]) + 0.13, yc, 0.26)
                continue
            gy[net] = yc
            xs = [fx[i] for i in idx] + [lanes[net]]
            C.hwire("M1", min(xs) - 0.2, max(xs) + 0.2, yc, 0.26)
            anchor(net, lanes[net], yc, "m1")
    inner = [n for n, e in exits.items() if e[0] == "in"]
    if len(inner) > 1:
        assert (fw - 0.6) / (len(inner) - 1) >= 0.6, f"{len(inner)} bars in a {fw} um finger"
    for net, e in exits.items():
        idx = [i for i, n in enumerate(strips) if n == net]
        if e[0] == "in":
            k = inner.index(net)
            y = m.y1 + (fw / 2 if len(inner) == 1 else 0.3 + k * (fw - 0.6) / (len(inner) - 1))
        elif e[0] == "far":
            y = edge[e[1]] + e[1] * (0.5 + 0.6 * e[2])
            for i in idx:
                C.rect("M1", m.strips[i][0], edge[e[1]], m.strips[i][1], y)
        else:                                              # diode: strips to the gate bar
            side = gates[net][0]
            for i in idx:
                C.rect("M1", m.strips[i][0], edge[side], m.strips[i][1], gy[net])
                C.hwire("M1", min(sx[i], lanes[net]) - 0.13, max(sx[i], lanes[net]) + 0.13,
                        gy[net], 0.26)
            continue
        xs = [sx[i] for i in idx]
        for xi in xs:                                      # Via1 on each strip, Metal2 bar
            C.rect("M1", xi - 0.145, y - 0.16, xi + 0.145, y + 0.16)
            C.sq("V1", xi, y, kit.VIA)
        C.hwire("M2", min(xs + [lanes[net]]) - 0.25, max(xs + [lanes[net]]) + 0.25, y, 0.3)
        anchor(net, lanes[net], y, "m2")
    return m


# ----------------------------------------------------------------------------- plan
TRACKS = [("pd",), ("pdb",), ("vbp",), ("vbs",), ("vocm",), ("mid",), ("vx", "ts"),
          ("nb", "vr"), ("pgate",), ("vdd",)]      # channel tracks, bottom up; pairs share one
Y_T = {n: 1.2 + 0.8 * k for k, t in enumerate(TRACKS) for n in t}
YP = max(Y_T.values()) + 1.9                       # PMOS actives start here; NMOS ones end at 0
DIRECT = ("d1", "d2", "d3")                         # straight lanes from the NMOS to the PMOS rows
GAP = 1.2                                          # between device slots
# device slots by column; a slot whose device the netlist does not hold stays empty
NCOLS = [[n for n in col if n in DEV] for col in
         [["xboost.xmpd1", "xboost.xmpd2", "xboost.xmx"], ["xmpd2", "xmr", "xms"]]]
PCOLS = [[n for n in col if n in DEV] for col in
         [["xboost.xmpd3", "xboost.xmk", "xboost.xmd", "xboost.xmo"], ["xmpd1", "xmt"]]]
NETS = {d[t] for d in DEV.values() for t in "dgs"}   # the nets some device terminal is on


def simple(name, x, taken):
    """one device of a column from x: lanes on the grid 0.4 + 0.8 k (a PMOS lane that runs down
    to the channel skips the NMOS lanes in taken), gates toward the channel, its rail (and, in
    a finger too short for two bars, its source) out beyond the far edge"""
    d = DEV[name]
    nmos, fw = d["kind"] == "nmos", d["w"] / d["ng"]
    side, rail = (1, "vss") if nmos else (-1, "vdd")
    nets = list(dict.fromkeys([d["s"], d["g"], d["d"]]))
    g = math.ceil((x - 0.4) / PITCH - 1e-9)
    lanes = {}
    for n in nets:
        while g in taken and not (n == rail and not nmos):
            g += 1
        lanes[n] = 0.4 + PITCH * g
        if nmos:
            taken.add(g)
        g += 1
    wa = width(d["kind"], fw, d["l"], d["ng"])
    lo, hi = min(lanes.values()) - 0.4, max(lanes.values()) + 0.4
    xa = max(x, (lo + hi - wa) / 2)
    exits = {}
    for n in dict.fromkeys([d["s"], d["d"]]):
        if n == d["g"]:
            exits[n] = ("gate",)
        elif n == rail or (n == d["s"] and rail not in (d["s"], d["d"]) and fw < 1.2):
            exits[n] = ("far", -side, 0)
        else:
            exits[n] = ("in",)
    strips = [d["s"] if i % 2 == 0 else d["d"] for i in range(d["ng"] + 1)]
    row(d["kind"], fw, d["l"], [d["g"]] * d["ng"], strips, xa, -fw if nmos else YP,
        {d["g"]: (side, 0)}, exits, lanes)
    PX.append((xa, xa + wa, d["kind"]))
    return max(hi, xa + wa) + GAP


def group(a, b, n, ends_source):
    """finger order of the matched pair a, b, n fingers each: n % 4 == 0 gives pairs of fingers
    on a shared drain, A B B A ..., sources at both ends; n = 3 gives A B B A A B, drains at the
    ends.  Returns each finger's gate net (with a dummy beyond each end, on the end strip's
    net) and each strip's net."""
    assert DEV[a]["w"] == DEV[b]["w"] and DEV[a]["l"] == DEV[b]["l"]
    if n % 4 == 0:
        order = [u for u in ([a, b, b, a] * (n // 4)) for _ in (0, 1)]
    else:
        assert n == 3, f"{a}/{b}: no centroid order for {n} fingers each"
        order = [a, b, b, a, a, b]
    strips = []
    for i in range(len(order) + 1):
        src = (i % 2 == 0) == ends_source
        near = {DEV[order[j]]["s" if src else "d"] for j in (i - 1, i) if 0 <= j < len(order)}
        assert len(near) == 1, "a shared strip joins two nets"
        strips.append(near.pop())
    strips = [strips[0]] + strips + [strips[-1]]
    return [strips[0]] + [DEV[u]["g"] for u in order] + [strips[-1]], strips


def matched(a, b, rows, ends_source, xc, y1, gates, exits, lanes):
    """one row of the matched pair a, b (1/rows of each device's fingers), centred on xc"""
    d = DEV[a]
    assert DEV[b]["ng"] == d["ng"] and d["ng"] % rows == 0
    fingers, strips = group(a, b, d["ng"] // rows, ends_source)
    fw = d["w"] / d["ng"]
    wa = width(d["kind"], fw, d["l"], len(fingers))
    row(d["kind"], fw, d["l"], fingers, strips, xc - wa / 2, y1, gates, exits, lanes)
    PX.append((xc - wa / 2, xc + wa / 2, d["kind"]))


def ota(x0):
    """the OTA's matched column on one axis: the NMOS mirror below the channel, the pair and the
    PMOS mirror above it; one lane per net, d1, d2 and d3 straight through the channel"""
    order = ["vocm", "vr", "d2", "ts", "d1", "d3", "pgate", "vss", "vdd"]
    half = max(width(DEV[n]["kind"], DEV[n]["w"] / DEV[n]["ng"], DEV[n]["l"], 2 * DEV[n]["ng"] // r
                     + 2) for n, r in (("xm1", 1), ("xm7", 1), ("xm5", 1), ("xm3", 2))) / 2 + 0.5
    xc = x0 + half
    L = {n: xc + PITCH * (k - 4) for k, n in enumerate(order)}
    hn, hp = DEV["xm3"]["w"] / DEV["xm3"]["ng"], DEV["xm5"]["w"] / DEV["xm5"]["ng"]
    assert abs(hn - hp) < 1e-9, "the 3/8 copies are units of the diodes"
    # NMOS: xm3/xm4 (d1 gates up, d2 down), xm5/xm6 (gates down, pgate and d3 out above),
    # xm3/xm4 mirrored; half of each diode's fingers in each outer row
    dio = dict(d1=("gate",), d2=("gate",), vss=("in",))
    matched("xm3", "xm4", 2, True, xc, -hn, dict(d1=(1, 0), d2=(-1, 0)), dio, L)
    y_b = -hn - 2.2 - hp
    matched("xm6", "xm5", 1, False, xc, y_b, dict(d2=(-1, 0), d1=(-1, 1)),
            dict(vss=("in",), pgate=("far", 1, 0), d3=("far", 1, 1)), L)
    matched("xm3", "xm4", 2, True, xc, y_b - 2.2 - hn, dict(d1=(-1, 0), d2=(1, 0)), dio, L)
    # PMOS: the pair (gates down: vr, vocm), the PMOS mirror above it (gate d3 down, vdd above)
    hpair = DEV["xm1"]["w"] / DEV["xm1"]["ng"]
    matched("xm1", "xm2", 1, True, xc, YP, dict(vr=(-1, 0), vocm=(-1, 1)),
            dict(ts=("in",), d1=("in",), d2=("in",)), L)
    matched("xm7", "xm8", 1, True, xc, YP + hpair + 1.2, dict(d3=(-1, 0)),
            dict(d3=("in",), pgate=("in",), vdd=("far", 1, 0)), L)
    return xc + half


PX = []                                            # (x1, x2, kind) of every device row


# ----------------------------------------------------------------------------- build
def lanes(y_vss, y_vdd):
    """every Metal3 lane: from its lowest to its highest via, on to its track or supply line;
    returns {net: [lane x]} of the lanes that end on a channel track"""
    ends, spans = {}, []
    for (net, x), an in sorted(ANCH.items(), key=lambda t: t[0][1]):
        ys = [y for y, _ in an]
        t = (y_vss if net == "vss" else y_vdd if net == "vdd" and min(ys) > YP - 2
             else None if net in DIRECT else Y_T[net])
        lo, hi = min(ys + [t] * (t is not None)), max(ys + [t] * (t is not None))
        assert hi > lo or t is not None, f"lane {net} at {x:.2f} joins nothing"
        C.vwire("M3", x, lo, hi, 0.4)
        for y, k in set(an):
            C.via("M1" if k == "m1" else "M2", "M3", x, y, pad_lo=(k == "m2"))
        if t is not None:
            C.via("M3", "M4", x, t)
            if t not in (y_vss, y_vdd):
                ends.setdefault(net, []).append(x)
        spans.append((net, x, lo, hi))
    for i, (n1, x1, a1, b1) in enumerate(spans):
        for n2, x2, a2, b2 in spans[i + 1:]:
            assert n1 == n2 or abs(x1 - x2) > PITCH - 1e-6 or b1 < a2 - 0.5 or b2 < a1 - 0.5, \
                f"lanes {n1} and {n2} at x {x1:.2f} / {x2:.2f} overlap"
    return ends, [x for n, x, _, _ in spans if n in ("vss", "vdd")]


def clear(x, xs, d=0.9):
    return all(abs(x - u) >= d for u in xs)


def main():
    placed = [n for col in NCOLS + PCOLS for n in col] + ["xm%d" % k for k in range(1, 9)]
    assert sorted(placed) == sorted(DEV), f"devices not placed: {set(DEV) - set(placed)}"
    x, taken = 2.0, set()
    for nc, pc in zip(NCOLS, PCOLS):
        xn = xp = x
        for name in nc:
            xn = simple(name, xn, taken)
        for name in pc:
            xp = simple(name, xp, taken)
        x = max(xn, xp) + 0.6
    x_end = ota(x)
    box = C.top.dbbox()
    y_vss, y_vdd = box.bottom - 1.2, box.top + 1.2
    ends, rail_x = lanes(y_vss, y_vdd)
    # the capacitor array: 2 x 2 cap_cmim, its centre line over pgate's track
    _, cw, cl = CAPS[0]
    gap = 3.2                                      # between MIMs: the strap keeps 0.7 um (MIM.e)
    aw = 2 * cw + gap
    xr = max(x_end, aw + 1.2) + 1.0                # right edge of the cell
    ax, ay = (xr - aw) / 2, y_vdd + 2.0
    xs = ax + cw + gap / 2                         # top-plate strap (TopMetal1) down the middle
    cell = C.pcell("cmim", w=kit.fmt(cw), l=kit.fmt(cl))
    for i in (0, 1):
        for j in (0, 1):
            C.place(cell, ax + i * (cw + gap), ay + j * (cl + gap))
    tm = next(sh.box for sh in cell.shapes(C.ly.layer(126, 0)).each())
    t1, t2 = tm.left * 1e-3, tm.bottom * 1e-3      # the PCell's top plate inside its MIM
    C.rect("TM1", ax + cw - 1.0, ay + t2, ax + cw + gap + 1.0, ay + 2 * cl + gap - t2)
    C.rect("TM1", ax + t1, ay + cl - 0.5, ax + aw - t1, ay + cl + gap + 0.5)
    C.vwire("TM1", xs, Y_T[TOP] - 1.0, ay + 1.0, 1.8)
    assert clear(xs, ends.get(TOP, [])), "the strap's via lands on a lane's"
    C.via("M4", "TM1", xs, Y_T[TOP], pad_lo=False)
    # bottom plates (Metal5, vdd): a band over the vdd line, straps up both sides
    C.rect("M5", ax - 0.6, y_vdd - 0.5, ax + aw + 0.6, ay)
    for xa in (ax - 0.6, ax + aw - 2.0):
        C.rect("M5", xa, ay, xa + 2.6, ay + 2 * cl + gap)
    # channel tracks (Metal4); the ports' run to the left edge; vdd's joins the vdd line there
    ends.setdefault(TOP, []).append(xs)
    ends.setdefault("vdd", []).append(0.4)
    C.vwire("M3", 0.4, Y_T["vdd"], y_vdd, 0.4)
    C.via("M3", "M4", 0.4, Y_T["vdd"])
    C.via("M3", "M4", 0.4, y_vdd)
    for t in TRACKS:
        runs = []
        for net in t:
            xe = ends.get(net)
            if not xe and net not in NETS and net not in PORTS:
                continue                                 # a net the netlist does not hold
            assert xe, f"track {net} has no lane"
            runs.append((0.0 if net in PORTS else min(xe) - 0.3, max(xe) + 0.3))
            C.hwire("M4", *runs[-1], Y_T[net], 0.4)
            if net in PORTS and net != "vdd":
                C.label("M4", net, 1.0, Y_T[net])
        assert len(runs) == 1 or runs[0][1] + 0.5 < runs[1][0], f"tracks {t} overlap"
    # supply lines over the tap rows; n-well over every PMOS row
    px = [(a, b) for a, b, k in PX if k == "pmos"]
    p1, p2 = min(a for a, _ in px) - 1.0, max(b for _, b in px) + 1.0
    C.rect("NWell", p1, YP - 2.0, p2, y_vdd + 1.0)
    C.place(C.pcell("ntap1", w=kit.fmt(kit.snap(p2 - p1 - 1.0)), l="1u"), p1 + 0.5, y_vdd - 0.5)
    C.place(C.pcell("ptap1", w=kit.fmt(kit.snap(xr - 1.0)), l="1u"), 0.5, y_vss - 0.5)
    taps = []
    for k in range(int(xr / 2.0)):
        xt = 1.0 + 2.0 * k
        if clear(xt, rail_x + [0.4]):
            C.via("M1", "M4", xt, y_vss)
            if p1 + 1.0 < xt < p2 - 1.0:
                C.via("M1", "M4", xt, y_vdd)
                taps.append(xt)
    for k in range(int(aw / 2.0)):                 # Via4 from the vdd line into the band
        xv = ax + 1.0 + 2.0 * k
        if clear(xv, rail_x + taps + [0.4], 0.7):
            C.sq("V4", xv, y_vdd, kit.VIA)
    for y, net in ((y_vss, "vss"), (y_vdd, "vdd")):
        C.hwire("M4", 0.0, xr, y, 1.0)
        C.label("M4", net, 1.0, y)
    missing = [p for p in PORTS if p not in set(Y_T) | {"vss", "vdd"}]
    assert not missing, f"ports without a label: {missing}"
    C.write(OUT, png=PNG, size=(560, int(560 * C.top.dbbox().height() / C.top.dbbox().width())))


main()
