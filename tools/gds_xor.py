"""Compare two GDS files shape for shape: for every layer of either file, the XOR of the two
flattened top cells must be empty, the labels (text, layer, position) the same, and the top
cells the same size.  Prints one line per file pair and exits 1 on any difference.

    $PYTHON_EXE tools/gds_xor.py before.gds after.gds [before2.gds after2.gds ...]

Used to prove that a layout script's rewrite draws the same block.
"""
import sys

try:
    import klayout.db as db
except ImportError:      # the kit's Python exposes the module as pya
    import pya as db


def load(path):
    ly = db.Layout()
    ly.read(path)
    tops = ly.top_cells()
    assert len(tops) == 1, f"{path}: {len(tops)} top cells"
    return ly, tops[0]


def texts(ly, top, li):
    out = set()
    it = top.begin_shapes_rec(li)
    while not it.at_end():
        if it.shape().is_text():
            t = it.shape().text.transformed(it.trans())
            out.add((t.string, t.x, t.y))
        it.next()
    return out


def compare(a, b):
    la, ta = load(a)
    lb, tb = load(b)
    assert la.dbu == lb.dbu, "different database units"
    infos = {(i.layer, i.datatype) for l in (la, lb) for i in l.layer_infos()}
    bad = []
    for ld in sorted(infos):
        ia, ib = la.find_layer(*ld), lb.find_layer(*ld)
        ra = db.Region(ta.begin_shapes_rec(ia)) if ia is not None else db.Region()
        rb = db.Region(tb.begin_shapes_rec(ib)) if ib is not None else db.Region()
        x = ra ^ rb
        if not x.is_empty():
            bad.append(f"{ld[0]}/{ld[1]}: XOR {x.count()} polygons, area {x.area()} dbu^2")
        sa = texts(la, ta, ia) if ia is not None else set()
        sb = texts(lb, tb, ib) if ib is not None else set()
        if sa != sb:
            bad.append(f"{ld[0]}/{ld[1]}: labels differ {sorted(sa ^ sb)[:4]}")
    ba, bb = ta.dbbox(), tb.dbbox()
    if (ba.width(), ba.height()) != (bb.width(), bb.height()) or ba != bb:
        bad.append(f"cell box {ba} against {bb}")
    print("%s %s vs %s: %d layers, %s, %.3f x %.3f um" % (
        "SAME" if not bad else "DIFFERENT", a, b, len(infos),
        "XOR empty on every layer" if not bad else "; ".join(bad), bb.width(), bb.height()))
    return not bad


if __name__ == "__main__":
    args = sys.argv[1:]
    if not args or len(args) % 2:
        sys.exit(__doc__)
    ok = all([compare(args[i], args[i + 1]) for i in range(0, len(args), 2)])
    sys.exit(0 if ok else 1)
