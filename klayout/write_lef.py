#!/usr/bin/env python3
"""Write a cell's LEF abstract from the GDS that build_cell.py made.

Pins are the labelled pin shapes, and every other Metal1 and Metal2 shape
becomes an obstruction. The output is sorted and carries no date, so a rebuilt
LEF equals the committed one byte for byte. It runs under `klayout -zz -r` with
-rd gds=... -rd out=..., or under $PYTHON_EXE with the two paths as arguments.
"""

import os
import sys

try:
    import pya as kdb  # inside klayout, or the klayout wheel's pya
except ImportError:  # pragma: no cover
    import klayout.db as kdb

# layer name, drawing, pin, text
LAYERS = [("Metal1", (8, 0), (8, 2), (8, 25)),
          ("Metal2", (10, 0), (10, 2), (10, 25))]
PR_BOUNDARY = (189, 4)
SITE = "CoreSite"

# Supplies: (USE, the only layer they may be on).
SUPPLIES = {"VDD": ("POWER", "Metal1"), "VSS": ("GROUND", "Metal1"),
            "VDDL": ("POWER", "Metal2")}
# Signal pin directions, keyed by name.  A pin not listed here is an error:
# add it here when a cell brings a new name.
DIRECTIONS = {
    "A": "INPUT", "B": "INPUT", "C": "INPUT", "D": "INPUT",
    "CLK": "INPUT", "GATE": "INPUT", "RESET_B": "INPUT",
    "X": "OUTPUT", "Y": "OUTPUT", "Q": "OUTPUT", "Q_N": "OUTPUT",
}


class LefError(Exception):
    pass


def die(msg):
    sys.stderr.write("write_lef.py: %s\n" % msg)
    sys.exit(1)


def um(v, dbu):
    """Database units as microns, shortest exact text ('0.855', '4', '-0.22')."""
    s = "%.4f" % (v * dbu)
    s = s.rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def rects(region):
    """A merged region as sorted rectangles (Manhattan shapes only).

    Each polygon is cut into horizontal or into vertical slabs, whichever gives
    fewer rectangles (horizontal on a tie), so the result is deterministic.
    """
    out = []
    for poly in region.merged().each():
        best = None
        for mode in (kdb.Polygon.TD_htrapezoids, kdb.Polygon.TD_vtrapezoids):
            parts = []
            for part in poly.decompose_trapezoids(mode):
                b = part.bbox()
                if part.num_points() != 4 or kdb.Polygon(b).area() != part.area():
                    raise LefError("non-rectangular shape %s" % poly)
                parts.append((b.left, b.bottom, b.right, b.top))
            if best is None or len(parts) < len(best):
                best = parts
        out += best
    return sorted(out)


def read_cell(path):
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise LefError("can't read %s: %s" % (path, e))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError("%s has %d top cells, not one" % (path, len(tops)))
    return layout, tops[0]


def region_of(layout, cell, ld):
    li = layout.find_layer(ld[0], ld[1])
    if li is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(li))


def labels_of(layout, cell, ld):
    li = layout.find_layer(ld[0], ld[1])
    out = []
    if li is None:
        return out
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append((t.string, kdb.Point(t.x, t.y)))
        it.next()
    return out


def collect(layout, cell):
    dbu = layout.dbu
    prb = region_of(layout, cell, PR_BOUNDARY)
    if prb.is_empty():
        raise LefError("no prBoundary (%d/%d)" % PR_BOUNDARY)
    size = prb.bbox()
    if size.left != 0 or size.bottom != 0:
        raise LefError("prBoundary %s does not start at 0,0" % size)
    pins = {}  # name -> {layer name: Region}
    obs = {}
    for lname, drw, pin, txt in LAYERS:
        pin_region = region_of(layout, cell, pin).merged()
        labels = labels_of(layout, cell, txt)
        used = kdb.Region()
        for poly in pin_region.each():
            names = sorted(set(n for n, p in labels if poly.inside(p)))
            if not names:
                raise LefError("%s pin shape %s has no label" % (lname, poly.bbox()))
            if len(names) > 1:
                raise LefError("%s pin shape %s has labels %s" % (lname, poly.bbox(), names))
            pins.setdefault(names[0], {}).setdefault(lname, kdb.Region())
            pins[names[0]][lname].insert(poly)
            used.insert(poly)
        for n, p in labels:
            if not any(poly.inside(p) for poly in pin_region.each()):
                raise LefError("%s label %s at %s is on no pin shape" % (lname, n, p))
        drawn = region_of(layout, cell, drw)
        if not (used - drawn).is_empty():
            raise LefError("%s pin shapes not covered by drawn %s" % (lname, lname))
        obs[lname] = drawn - used
    return size, pins, obs, dbu


def lef_text(name, size, pins, obs, dbu):
    for pname, layers in pins.items():
        if pname in SUPPLIES:
            want = SUPPLIES[pname][1]
            if set(layers) != {want}:
                raise LefError("pin %s is on %s, not %s" % (pname, "/".join(sorted(layers)), want))
        elif pname not in DIRECTIONS:
            raise LefError("pin %s has no direction in write_lef.py's table (%s)"
                           % (pname, ", ".join(sorted(DIRECTIONS))))
    for s in ("VDD", "VSS"):
        if s not in pins:
            raise LefError("no %s pin" % s)
    u = lambda v: um(v, dbu)  # noqa: E731
    out = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           "MACRO %s" % name,
           "  CLASS CORE ;",
           "  ORIGIN 0 0 ;",
           "  FOREIGN %s 0 0 ;" % name,
           "  SIZE %s BY %s ;" % (u(size.width()), u(size.height())),
           "  SITE %s ;" % SITE]
    for pname in sorted(pins):
        out.append("  PIN %s" % pname)
        if pname in SUPPLIES:
            out.append("    DIRECTION INOUT ;")
            out.append("    USE %s ;" % SUPPLIES[pname][0])
            if pname in ("VDD", "VSS"):
                out.append("    SHAPE ABUTMENT ;")
        else:
            out.append("    DIRECTION %s ;" % DIRECTIONS[pname])
            out.append("    USE SIGNAL ;")
        out.append("    PORT")
        for lname in sorted(pins[pname]):
            out.append("      LAYER %s ;" % lname)
            for r in rects(pins[pname][lname]):
                out.append("        RECT %s ;" % " ".join(u(v) for v in r))
        out.append("    END")
        out.append("  END %s" % pname)
    obs_lines = []
    for lname in sorted(obs):
        rs = rects(obs[lname])
        if rs:
            obs_lines.append("    LAYER %s ;" % lname)
            obs_lines += ["      RECT %s ;" % " ".join(u(v) for v in r) for r in rs]
    if obs_lines:
        out += ["  OBS"] + obs_lines + ["  END"]
    out += ["END %s" % name, "", "END LIBRARY", ""]
    return "\n".join(out)


def run(gds, out):
    try:
        layout, cell = read_cell(gds)
        size, pins, obs, dbu = collect(layout, cell)
        text = lef_text(cell.name, size, pins, obs, dbu)
    except LefError as e:
        die("%s: %s" % (gds, e))
    d = os.path.dirname(os.path.abspath(out))
    os.makedirs(d, exist_ok=True)
    with open(out, "w") as f:
        f.write(text)


def main():
    g = globals()
    if "gds" in g and "out" in g:  # klayout -zz -r write_lef.py -rd gds=.. -rd out=..
        return run(str(g["gds"]), str(g["out"]))
    args = sys.argv[1:]
    if len(args) != 2:
        die("usage: write_lef.py CELL.gds OUT.lef  (or klayout -zz -r write_lef.py -rd gds=.. -rd out=..)")
    return run(args[0], args[1])


main()
