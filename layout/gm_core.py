"""gm_core layout: the five transconductor slices and the node-A termination of PUFFIN-LADDER.

Run with the kit's Python (it has the klayout module):
    $PYTHON_EXE layout/gm_core.py [out.gds] [--png picture.png]

Every device size is read from spice/gm_core.sp (the gm_core subckt and the gm_slice subckt
copied at its end), so a regenerated netlist redraws with no edit here.  The kit's PCells
(SG13_dev: nmos, pmos, rppd, ptap1, ntap1) are placed with layout/kit.py and joined by straight
wires.

Floorplan (x along the row, y = 0 is the differential axis; the p side is drawn above it and
the n side is its mirror image below, so ap/an, inn/inp and the slices' sources are mirror
images):

   switches | dummy  A B C D E  E D C B A  dummy | termination bank
   (5 sets) |   half-slice columns (common       | (one column per branch:
            |   centroid on one axis)            |  rppd above, PMOS switch on the
            |                                    |  axis, mirrored rppd below)

A half-slice column, from the axis outwards: R_deg across the axis (its two ends are the
half's own sources), tail, input device, the cascode-gate lines, cascode, node-A track, PMOS
load in the n-well, n-well tap.  Slices 0 and 1 (gm_slice, always on) have no cascode: their
input drains go straight up to the loads.  In slices 2..4 (gm_slice_sw) node A meets only the
cascode's drain strips and the loads' drains: the input device's drains (beside its source
strips) stay behind the cascode, which the slice's enable turns off.  Their bleeds (PMOS from
vdd into node X, the cascode's source) are the left fingers of the load's row, one PCell with
the load, and reach node X on Metal3 at the column's sn lane above the input device.  Metal use:
Metal1 inside devices, Metal2 bars collect fingers, Metal3 runs vertically inside a column,
Metal4 runs along the row (node A, inputs, gate lines, supplies), Metal5 joins the two
supply rails at the ends.  Node A (ap/an) is one Metal4 track per side over the row: it is
the design's binding capacitance budget.

Long termination bodies are drawn as straight rppd segments in series (LVS merges series
resistors into the schematic's one), never bent: a bent rppd extracts longer than its body.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

NETLIST = os.path.join(kit.ROOT, "spice", "gm_core.sp")
ARGS = sys.argv[1:]
PNG = ARGS.pop(ARGS.index("--png") + 1) if "--png" in ARGS else None   # a picture of it too
OUT = next((a for a in ARGS if a != "--png"), os.path.join(kit.ROOT, "build", "layout", "gm_core.gds"))

# ----------------------------------------------------------------------------- netlist
SUB = kit.read_subckts(NETLIST)                     # {name: (ports, defaults, params, devices)}
CORE_PORTS, CORE = SUB["gm_core"][0], SUB["gm_core"][3]
SLICE_PORTS, SLICE = SUB["gm_slice"][0], SUB["gm_slice"][3]
SL = {d[0]: d for d in SLICE}                       # gm_slice devices by name
SW = {d[0]: d for d in SUB["gm_slice_sw"][3]}       # gm_slice_sw (cascoded) devices by name
SLICES = [d for d in CORE if d[2] in ("gm_slice", "gm_slice_sw")]   # xs0..xs4, en/enb nets
assert len(SLICES) == 5, "the row is drawn for five slices"
CASCODED = [k for k, d in enumerate(SLICES) if d[2] == "gm_slice_sw"]   # slices with cascodes

C = kit.Canvas("gm_core")

# ----------------------------------------------------------------------------- row plan
d_in, d_rd, d_tl, d_ld, d_cs = SL["xm1a"], SL["xrdega"], SL["xm3a"], SL["xm5a"], SW["xm12a"]
# lengths in micrometres as the netlist writes them: kit.um's 1e-6 * 1e6 can land an ulp off,
# enough to move a point that falls on half the 5 nm grid (a termination switch's vias)
W = lambda d: round(kit.um(d[3]["w"]), 6)
Lg = lambda d: round(kit.um(d[3]["l"]), 6)
NG = lambda d: int(d[3].get("ng", 1))

PITCH = 10.0                                  # half-slice column pitch (tail width + taps)
LD = Lg(d_rd)                                 # R_deg across the axis
Y_TAIL = LD / 2 + 1.65                        # tail active, above the R_deg pad and tg bar
H_TAIL = W(d_tl) / NG(d_tl)
Y_IN = Y_TAIL + H_TAIL + 2.0                  # input device, gate bar below it
H_IN = W(d_in) / NG(d_in)
Y_CG = {k: Y_IN + H_IN + 1.0 + 0.9 * i for i, k in enumerate(CASCODED)}   # cascode gates = en_k
Y_CAS = max(Y_CG.values()) + 1.0              # cascode, gate bar below it
H_CAS = W(d_cs) / NG(d_cs)
Y_LOAD = Y_CAS + H_CAS + 3.4                  # PMOS load in the n-well; node A track between
H_LOAD = W(d_ld) / NG(d_ld)
Y_NTAP = Y_LOAD + H_LOAD + 1.0                # n-well tap row, 1 um wide
Y_AP = (Y_CAS + H_CAS + Y_LOAD) / 2 - 0.3     # node A track (Metal4)
Y_VSS = Y_TAIL + H_TAIL / 2                   # vss track over the tails
Y_INN = Y_IN - 0.35                           # input gate line over the input gate bar
Y_VDD = Y_NTAP + 0.5                          # vdd track over the n-well taps
Y_TG = [(k - 2) * 0.9 for k in range(5)]      # tail-gate lines tg_k, on the axis
Y_LG = [Y_NTAP + 2.1 + 0.9 * k for k in range(5)]   # load-gate lines lg_k, beyond the taps
Y_PTAP = Y_CAS + H_CAS                        # substrate tap strips reach the cascodes' end

ORDER = [0, 1, 2, 3, 4, 4, 3, 2, 1, 0]        # A B C D E E D C B A: common centroid
NCOL = len(ORDER) + 2                         # plus a dummy half at each end
X0 = 0.0                                      # left edge of the row
XL, XR = X0, X0 + NCOL * PITCH                # row extent


def col_center(i):
    return X0 + (i + 0.5) * PITCH


def half_column(i, k, half):
    """half-slice `half` ('a' or 'b') of slice k in column i, or a dummy (k is None)"""
    cx = col_center(i)
    lib = SW if k in CASCODED else SL
    d = (lambda n: lib[n + half]) if k is not None else (lambda n: SL[n + "a"])
    # R_deg across the axis: its upper end is the p side's source (sn), the lower the n side's (sp)
    wd = W(d("xrdeg"))
    (pb, pt), (px1, px2) = kit.rppd(C, wd, Lg(d("xrdeg")), cx - wd / 2, -Lg(d("xrdeg")) / 2)
    x_sn, x_ap, x_vdd, x_lg, x_tg = cx - 1.0, cx + 1.0, cx + 2.2, cx - 2.2, cx + 3.0
    tg_bars = []
    for s in (+1, -1):
        # devices of this side: p side (s=+1) drains ap, gate inn, source sn; n side the mirror
        din, dtl, dld = (d("xm2"), d("xm4"), d("xm6")) if s > 0 else (d("xm1"), d("xm3"), d("xm5"))
        cascoded = k in CASCODED
        dcs = (d("xm13") if s > 0 else d("xm12")) if cascoded else None
        # tail: even strips vss, odd strips the source node; gate bar toward the axis
        ht, hi, hl = W(dtl) / NG(dtl), W(din) / NG(din), W(dld) / NG(dld)
        yt = Y_TAIL if s > 0 else -(Y_TAIL + ht)
        wtail = _width("nmos", dtl)
        tail = kit.Mos(C, "nmos", W(dtl), Lg(dtl), NG(dtl), cx - wtail / 2, yt)
        ygt, _, _ = tail.gate(-s)
        yi = Y_IN if s > 0 else -(Y_IN + hi)
        win = _width("nmos", din)
        inp = kit.Mos(C, "nmos", W(din), Lg(din), NG(din), cx - win / 2, yi)
        ygi, gi1, gi2 = inp.gate(-s)
        if cascoded:
            hc = W(dcs) / NG(dcs)
            yc0 = Y_CAS if s > 0 else -(Y_CAS + hc)
            wcs = _width("nmos", dcs)
            cas = kit.Mos(C, "nmos", W(dcs), Lg(dcs), NG(dcs), cx - wcs / 2, yc0)
            ygc, gc1, gc2 = cas.gate(-s)
        yl = Y_LOAD if s > 0 else -(Y_LOAD + hl)
        # a cascoded slice's bleed (xm14/xm15, drain on node X) is drawn as the left fingers of
        # its load's row: one PCell, the bleed's drains on the odd strips left of strip nb
        # (an even, vdd strip), the load's to the right of it
        dbl = ((d("xm15") if s > 0 else d("xm14")) if cascoded and "xm14" + half in lib
               else None)
        nb = NG(dbl) if dbl else 0
        if dbl:
            assert Lg(dbl) == Lg(dld) and abs(W(dbl) / nb - hl) < 1e-6 and nb % 2 == 0, \
                "the bleed shares the load's row: same L and finger width, an even finger count"
            dld = ("row", [], "pmos", {"w": kit.fmt(W(dld) + W(dbl)), "l": dld[3]["l"],
                                       "ng": str(NG(dld) + nb)})
        wld = _width("pmos", dld)
        load = kit.Mos(C, "pmos", W(dld), Lg(dld), NG(dld), cx - wld / 2, yl)
        ygl, _, _ = load.gate(s)
        ptap_x = (cx - PITCH / 2, cx + PITCH / 2)
        # Metal2 bars (centre lines mirrored with the side)
        y_vss = s * Y_VSS
        y_sn_t = [s * (Y_TAIL + 1.5), s * (Y_TAIL + ht - 1.5)]
        y_sn_i = [s * (Y_IN + 1.0), s * (Y_IN + 3.0)]
        y_ap_i = [s * (Y_IN + hi - 3.0), s * (Y_IN + hi - 1.0)]
        y_ap_l = [s * (Y_LOAD + 1.0), s * (Y_LOAD + 3.0)]
        y_vdd_l = [s * (Y_LOAD + hl - 3.0), s * (Y_LOAD + hl - 1.0)]
        if k is None:
            # dummy: every terminal of a device on one supply (LVS drops shorted dummies)
            tail.bar(0, y_vss, ptap_x[0] - 0.25, ptap_x[1] + 0.25)
            tail.bar(1, y_vss)
            for y in y_sn_t:
                tail.bar(0, y); tail.bar(1, y)
            inp.bar(0, s * (Y_IN + hi / 2), ptap_x[0] - 0.25, ptap_x[1] + 0.25)
            inp.bar(1, s * (Y_IN + hi / 2))
            for y in (s * Y_TAIL - s * 0.35, s * Y_IN - s * 0.35):   # gate bars to the tap strips
                C.hwire("M1", ptap_x[0], ptap_x[1], y, 0.26)
            C.hwire("M1", ptap_x[0], cx, pt if s > 0 else pb, 0.3)     # R_deg's ends to the taps
            for x in ptap_x:
                C.via("M1", "M2", x, s * (Y_IN + hi / 2))
            for y in y_ap_l + y_vdd_l:
                load.bar(0, y, x_vdd - 0.2, None); load.bar(1, y, x_vdd - 0.2, None)
            C.vwire("M3", x_vdd, y_ap_l[0], s * Y_VDD, 0.4)
            for y in y_ap_l + y_vdd_l:
                C.via("M2", "M3", x_vdd, y)
            C.via("M1", "M3", x_vdd, ygl, pad_lo=False)
            C.via("M3", "M4", x_vdd, s * Y_VDD)
            for x in ptap_x:
                C.via("M1", "M2", x, y_vss)
            continue
        # tail
        tail.bar(0, y_vss, ptap_x[0] - 0.25, ptap_x[1] + 0.25)   # sources to both tap strips
        for x in ptap_x:
            C.via("M1", "M2", x, y_vss)
        for y in y_sn_t:
            tail.bar(1, y)
        # input device: even strips the source node, odd strips node A
        for y in y_sn_i:
            inp.bar(0, y)
        for y in y_ap_i:
            inp.bar(1, y, None, x_ap + 0.2)
        # load: even strips vdd, odd strips node A (right of the bleed's fingers)
        for y in y_ap_l:
            load.bar(1, y, None, x_ap + 0.2, pick=lambda i: i > nb)
        for y in y_vdd_l:
            load.bar(0, y, None, x_vdd + 0.2)
        # source node: R_deg end -> tail drains -> input sources (Metal3 at x_sn)
        y_pad = pt if s > 0 else pb
        C.via("M1", "M3", x_sn, y_pad)
        C.vwire("M3", x_sn, y_pad, y_sn_i[1], 0.4)
        for y in y_sn_t + y_sn_i:
            C.via("M2", "M3", x_sn, y)
        if not cascoded:
            # node A: input drains -> load drains, and to the Metal4 track
            C.vwire("M3", x_ap, y_ap_i[0], y_ap_l[1], 0.4)
            for y in y_ap_i + y_ap_l:
                C.via("M2", "M3", x_ap, y)
            C.via("M3", "M4", x_ap, s * Y_AP)
        else:
            # node X: input drains -> cascode sources (even strips), on Metal3 at x_ap
            y_x_c = [s * (Y_CAS + 1.0), s * (Y_CAS + 2.4)]
            y_a_c = [s * (Y_CAS + hc - 2.4), s * (Y_CAS + hc - 1.0)]
            for y in y_x_c:
                cas.bar(0, y, None, x_ap + 0.2)
            C.vwire("M3", x_ap, y_ap_i[0], y_x_c[1], 0.4)
            for y in y_ap_i + y_x_c:
                C.via("M2", "M3", x_ap, y)
            # node A: the cascode's drain strip -> load drains, and to the Metal4 track
            for y in y_a_c:
                cas.bar(1, y, None, x_ap + 0.2)
            C.vwire("M3", x_ap, y_a_c[0], y_ap_l[1], 0.4)
            for y in y_a_c + y_ap_l:
                C.via("M2", "M3", x_ap, y)
            C.via("M3", "M4", x_ap, s * Y_AP)
            if dbl:
                # node X, second branch: cascode sources -> bleed drains (Metal3 at x_sn)
                for y in y_ap_l:
                    load.bar(1, y, None, x_sn + 0.2, pick=lambda i: i < nb)
                C.vwire("M3", x_sn, y_x_c[0], y_ap_l[1], 0.4)
                for y in y_x_c + y_ap_l:
                    C.via("M2", "M3", x_sn, y)
            # cascode gate: Metal1 stub to x_sn, Metal3 down to this slice's cg line
            x_cg = x_sn
            C.hwire("M1", x_cg - 0.2, gc2, ygc, 0.26)
            C.via("M1", "M3", x_cg, ygc, pad_lo=False)
            C.vwire("M3", x_cg, ygc, s * Y_CG[k], 0.4)
            C.via("M3", "M4", x_cg, s * Y_CG[k])
        # vdd: load sources up to the vdd track
        C.vwire("M3", x_vdd, y_vdd_l[0], s * Y_VDD, 0.4)
        for y in y_vdd_l:
            C.via("M2", "M3", x_vdd, y)
        C.via("M3", "M4", x_vdd, s * Y_VDD)
        # input gate: straight up to its Metal4 line
        C.via("M1", "M4", x_ap, ygi, pad_lo=False)
        # load gate: up to this slice's lg line beyond the taps
        C.via("M1", "M3", x_lg, ygl, pad_lo=False)
        C.vwire("M3", x_lg, ygl, s * Y_LG[k], 0.4)
        C.via("M3", "M4", x_lg, s * Y_LG[k])
        tg_bars.append(ygt)
    if k is not None:
        # tail gate: both sides' bars joined on Metal2 across the axis, up to the tg_k line
        for y in tg_bars:
            C.via("M1", "M2", x_tg, y, pad_lo=False)
        C.vwire("M2", x_tg, min(tg_bars), max(tg_bars), 0.4)
        C.via("M2", "M4", x_tg, Y_TG[k])


def _width(kind, d):
    """active width of a device's PCell (x extent of its strips)"""
    return C.width(kind, W(d), Lg(d), NG(d))


def taps_row():
    """substrate tap strips between the columns, n-well and its tap row over the loads"""
    for i in range(NCOL + 1):
        x = X0 + i * PITCH
        C.place(C.pcell("ptap1", w="1u", l=kit.fmt(2 * Y_PTAP)), x - 0.5, -Y_PTAP)
        for s in (+1, -1):
            C.via("M2", "M4", x, s * Y_VSS)
    for s in (+1, -1):
        y1, y2 = s * (Y_LOAD - 0.9), s * (Y_NTAP + 1.0 + 0.5)
        C.rect("NWell", XL + 0.2, y1, XR - 0.2, y2)
        yb = Y_NTAP if s > 0 else -(Y_NTAP + 1.0)
        C.place(C.pcell("ntap1", w=kit.fmt(XR - XL - 2.0), l="1u"), XL + 1.0, yb)
        for i in range(NCOL):
            xv = col_center(i) - 3.4
            C.via("M1", "M4", xv, s * Y_VDD)


# ----------------------------------------------------------------------------- switches
PSW = 8.0
NSW = 5
XS = XL - 3.0 - NSW * PSW          # the five switch sets, left of the row


def switch_set(k, en, enb):
    """slice k's tail-gate and load-gate switches (xm7..xm11) in one column at XS + k*PSW"""
    X = XS + k * PSW
    lane = dict(A=X + 1.0, B=X + 1.7, C=X + 2.4, R1=X + 5.0, R2=X + 5.7, E=X + 6.4, F=X + 7.1)
    xd = X + 3.3
    dev = {n: SL[n] for n in ("xm7", "xm8", "xm9", "xm10", "xm11")}
    # (device, kind, active bottom y, left-strip lane, right-strip lane, gate lane)
    plan = [("xm7", "nmos", 2.5, "B", "R1", "E"), ("xm8", "nmos", 6.0, "A", "R1", "F"),
            ("xm9", "nmos", 11.5, "C", "R2", "E"), ("xm10", "pmos", 24.5, "C", "R2", "F"),
            ("xm11", "pmos", 0.0, "A", "R2", "E")]
    ys = {}
    for name, kind, y0, ll, rl, gl in plan:
        d = dev[name]
        if name == "xm11":
            y0 = ys["xm10"] + 1.3
        m = kit.Mos(C, kind, W(d), Lg(d), NG(d), xd, y0)
        ys[name] = m.y2
        yc = (m.y1 + m.y2) / 2
        dy = 0.3 if m.h < 1.6 else 0.6
        hb = 0.34 if m.h < 1.6 else 0.4
        m.bar(0, yc - dy, lane[ll] - 0.2, None, hb)
        C.via("M2", "M3", lane[ll], yc - dy)
        m.bar(1, yc + dy, None, lane[rl] + 0.2, hb)
        C.via("M2", "M3", lane[rl], yc + dy)
        yg, g1, g2 = m.gate(+1)
        xg = (g1 + g2) / 2
        C.vwire("M1", xg, yg, yg + 0.45, 0.26)          # lift the gate's Metal2 clear of the bars
        yg += 0.3
        C.via("M1", "M2", xg, yg)
        C.hwire("M2", xg, lane[gl] + 0.2, yg, 0.4)
        C.via("M2", "M3", lane[gl], yg)
        ys[name + "_l"], ys[name + "_r"], ys[name + "_g"] = yc - dy, yc + dy, yg
    # lanes (Metal3)
    C.vwire("M3", lane["A"], ys["xm8_l"], Y_VSS, 0.4)                     # xm8 source -> vss
    C.via("M3", "M4", lane["A"], Y_VSS)
    C.vwire("M3", lane["A"], ys["xm11_l"], Y_VDD, 0.4)                    # xm11 source -> vdd
    C.via("M3", "M4", lane["A"], Y_VDD)
    C.vwire("M3", lane["B"], ys["xm7_l"], Y_VBT, 0.4)                     # vbt
    C.via("M3", "M4", lane["B"], Y_VBT)
    C.vwire("M3", lane["C"], ys["xm9_l"], ys["xm10_l"], 0.4)              # pgate
    C.via("M3", "M4", lane["C"], Y_PG)
    C.vwire("M3", lane["R1"], Y_TG[k], ys["xm8_r"], 0.4)                  # tg_k
    C.via("M3", "M4", lane["R1"], Y_TG[k])
    C.vwire("M3", lane["R2"], -Y_LG[k], Y_LG[k], 0.4)                     # lg_k, both sides
    for s in (+1, -1):
        C.via("M3", "M4", lane["R2"], s * Y_LG[k])
    # enables: slices 0 and 1 are always on (en = vdd, enb = vss); the others are ports
    top_e = max(Y_VDD, ys["xm11_g"]) if en == "vdd" else ys["xm11_g"]   # vdd may lie below xm11
    if k in Y_CG:                                                       # en, also the cascodes' gates
        C.vwire("M3", lane["E"], -Y_CG[k], max(top_e, Y_CG[k]), 0.4)
        for s in (+1, -1):
            C.via("M3", "M4", lane["E"], s * Y_CG[k])
    else:
        C.vwire("M3", lane["E"], ys["xm7_g"], top_e, 0.4)
    bot_f = Y_VSS if enb == "vss" else ys["xm8_g"]
    C.vwire("M3", lane["F"], min(bot_f, ys["xm8_g"]), ys["xm10_g"], 0.4)
    if en == "vdd":
        C.via("M3", "M4", lane["E"], Y_VDD)
    else:
        C.label("M3", en, lane["E"], (ys["xm9_g"] + ys["xm11_g"]) / 2)
    if enb == "vss":
        C.via("M3", "M4", lane["F"], Y_VSS)
    else:
        C.label("M3", enb, lane["F"], (ys["xm8_g"] + ys["xm10_g"]) / 2)
    # n-well around the PMOS switches, with its tap; substrate tap strip at the column's edge
    nw1, nw2 = ys["xm10"] - W(dev["xm10"]) / NG(dev["xm10"]) - 0.9, ys["xm11"] + 2.5
    C.rect("NWell", X + 2.6, nw1, X + 4.8, nw2)
    C.place(C.pcell("ntap1", w="1u", l="1u"), xd - 0.1, ys["xm11"] + 1.2)
    C.via("M1", "M2", xd + 0.4, ys["xm11"] + 1.7)
    C.hwire("M2", lane["A"], xd + 0.4, ys["xm11"] + 1.7, 0.4)
    C.via("M2", "M3", lane["A"], ys["xm11"] + 1.7)
    C.vwire("M3", lane["A"], ys["xm11_l"], ys["xm11"] + 1.7, 0.4)
    return nw2


Y_VBT = 5.5        # switch-block lines (Metal4), left of the row only
Y_PG = 23.0


# ----------------------------------------------------------------------------- termination
def termination(x0):
    """the termination bank right of the row: one column per branch.  Each half-body is split
    into straight segments of at most SEG um in series; the p half is above the axis (ap end
    on the node-A track), the PMOS switch sits on the axis, the n half is its mirror image."""
    res = [d for d in CORE if d[2] == "rppd"]
    mos = {d[1][0]: d for d in CORE if d[2].endswith("pmos")}
    branches = []
    for r in res:
        a, b = r[1][0], r[1][1]
        if "ap" not in (a, b):
            continue
        other = b if a == "ap" else a
        if other in mos:                             # switched branch: ap - R - PMOS - R - an
            m = mos[other]
            far = m[1][2]
            rn = next(q for q in res if far in q[1][:2] and "an" in q[1][:2])
            branches.append((r, m, rn))
        else:                                        # fixed halves meeting at the CM sense node
            rn = next(q for q in res if other in q[1][:2] and "an" in q[1][:2])
            branches.insert(0, (r, None, rn))
    Y_LO = 9.5                                       # resistor bodies start above the switches
    SEG = Y_NTAP + 1.0 - Y_LO                        # longest straight segment: the row's height
    GAP = 1.4
    x = x0
    nwell_x = [None, None]
    for rp, m, rn in branches:
        assert (W(rn), Lg(rn)) == (W(rp), Lg(rp)), "the two halves of a branch differ"
        w, l = W(rp), Lg(rp)
        n = max(1, math.ceil(l / SEG - 1e-9))
        # segment lengths on the 10 nm grid; the last one takes the remainder, so that the
        # series sum is the schematic's l (a body off the 5 nm grid fails DRC)
        ls = round(l / n, 2)
        lens = [ls] * (n - 1) + [round(l - ls * (n - 1), 3)]
        xs = [x + i * (w + GAP) for i in range(n)]
        wm = _width("pmos", m) if m else 0.0
        for s, r, rail in ((+1, rp, "ap"), (-1, rn, "an")):
            pads = []
            for xi, li in zip(xs, lens):
                y = Y_LO if s > 0 else -(Y_LO + li)
                (pb, pt), (px1, px2) = kit.rppd(C, w, li, xi, y)
                near, far = (pb, pt) if s > 0 else (pt, pb)
                pads.append((near, far, px1, px2))
            # chain: the end next to the axis is always the last segment's near pad
            first_far = (n % 2 == 1)
            for i in range(n - 1):
                use_far = (i % 2 == 0) != first_far
                y = pads[i][1] if use_far else pads[i][0]
                C.rect("M1", pads[i][2], y - 0.15, pads[i + 1][3], y + 0.15)
            y_rail_pad = pads[0][1] if first_far else pads[0][0]
            xr = (pads[0][2] + pads[0][3]) / 2 if w < 2 else pads[0][2] + 0.6
            C.via("M1", "M3", xr, y_rail_pad)
            C.vwire("M3", xr, y_rail_pad, s * Y_AP, 0.4)
            C.via("M3", "M4", xr, s * Y_AP)
            # inner end
            xe = (pads[-1][2] + pads[-1][3]) / 2 if w < 2 else pads[-1][3] - 0.6
            ye = pads[-1][0]
            C.via("M1", "M3", xe, ye)
            if m is None:
                C.vwire("M3", xe, ye, 0, 0.4)
                if s > 0:
                    C.label("M3", rp[1][1] if rp[1][0] == "ap" else rp[1][0], xe, 0.0)
            else:
                hp = W(m) / NG(m)
                # the two halves' via stacks meet the switch at +-yb: at least 0.31 um off the
                # axis so that their Metal2/Metal3 pads keep 0.21 um apart (M2.b, M3.b), inside
                # the finger (0.4 um pads: a 1.15 um finger put them 0.175 um apart at hp/4)
                assert hp >= 1.0, f"switch {m[0]}: a {hp:.2f} um finger is too short for its vias"
                yb = s * max(hp / 4, 0.31)
                C.vwire("M3", xe, ye, yb, 0.4)
                C.via("M2", "M3", xe, yb)
                if s > 0:
                    sw = kit.Mos(C, "pmos", W(m), Lg(m), NG(m), x, -hp / 2)
                    yg, g1, g2 = sw.gate(+1)
                    C.label("M1", m[1][1], (g1 + g2) / 2, yg, 0.1)
                    nwell_x[0] = x if nwell_x[0] is None else nwell_x[0]
                    nwell_x[1] = x + wm
                sw.bar(0 if s > 0 else 1, yb, xe - 0.2, xe + 0.2, 0.34 if hp < 2 else 0.4)
        x += max(n * (w + GAP), wm + 1.0) + 1.2
    # one n-well along the axis under every switch, its tap row above them
    hmax = max(W(m) / NG(m) for _, m, _ in branches if m)
    C.rect("NWell", nwell_x[0] - 0.6, -hmax / 2 - 0.6, x, hmax / 2 + 2.6)
    C.place(C.pcell("ntap1", w=kit.fmt(x - nwell_x[0] - 0.8), l="1u"), nwell_x[0], hmax / 2 + 1.1)
    xv = x - 1.0
    C.via("M1", "M3", xv, hmax / 2 + 1.6)
    C.vwire("M3", xv, hmax / 2 + 1.6, Y_VDD, 0.4)
    C.via("M3", "M4", xv, Y_VDD)
    return x


# ----------------------------------------------------------------------------- build
def main():
    taps_row()
    for i, k in enumerate(ORDER):
        half_column(i + 1, k, "a" if i < 5 else "b")
    half_column(0, None, "a")
    half_column(NCOL - 1, None, "a")
    for k, xs in enumerate(SLICES):
        nodes = dict(zip(SLICE_PORTS, xs[1]))
        switch_set(k, nodes["en"], nodes["enb"])
    # substrate taps left of each switch set (the switches' NMOS within latch-up distance)
    for k in range(NSW + 1):
        xt = XS + k * PSW
        C.place(C.pcell("ptap1", w="1u", l="22u"), xt - 0.5, 1.0)
        C.via("M1", "M4", xt, Y_VSS)
    xt_end = termination(XR + 3.0)
    xa, xb = XS - 2.0, xt_end + 1.0
    # Metal4 lines along the whole macro
    for s in (+1, -1):
        C.hwire("M4", xa, xb, s * Y_VSS, 1.0)
        C.hwire("M4", xa, xb, s * Y_VDD, 1.0)
        for k in range(5):
            C.hwire("M4", XS, XR, s * Y_LG[k], 0.4)
            if k in Y_CG:
                C.hwire("M4", XS, XR, s * Y_CG[k], 0.4)
        C.hwire("M4", XL, xb - 1.0, s * Y_AP, 0.6)
        C.hwire("M4", XL, XR, s * Y_INN, 0.4)
    for k in range(5):
        C.hwire("M4", XS, XR, Y_TG[k], 0.4)
    C.hwire("M4", XS, XS + NSW * PSW, Y_VBT, 0.4)
    C.hwire("M4", XS, XS + NSW * PSW, Y_PG, 0.4)
    # Metal5 straps join the two vdd rails (and the two vss rails) at both ends
    for x, y in ((xa + 0.5, Y_VDD), (xb - 0.5, Y_VDD), (xa + 1.5, Y_VSS), (xb - 1.5, Y_VSS)):
        C.vwire("M5", x, -y - 0.4, y + 0.4, 0.6)
        for s in (+1, -1):
            C.via("M4", "M5", x, s * y)
    # ports
    C.label("M4", "ap", XL + 2.0, Y_AP)
    C.label("M4", "an", XL + 2.0, -Y_AP)
    C.label("M4", "inn", XL + 2.0, Y_INN)
    C.label("M4", "inp", XL + 2.0, -Y_INN)
    C.label("M4", "vdd", xa + 3.0, Y_VDD)
    C.label("M4", "vss", xa + 3.0, Y_VSS)
    C.label("M4", "vbt", XS + 0.5, Y_VBT)
    C.label("M4", "pgate", XS + 0.5, Y_PG)
    C.write(OUT, png=PNG, size=(1200, 420))


main()
