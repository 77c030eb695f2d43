#!/usr/bin/env python3
"""Measure the SG13_dev MOS PCells that a cell's SPICE netlist uses.

Each distinct size is drawn once by the PCell and measured from its shapes, and
the rule values that the layout model names are copied from the kit's deck
file, so the engine never types a PCell dimension or a rule value. It runs under
`klayout -zz -r` with -rd spice=... -rd out=..., as the Makefile calls it, or
under $PYTHON_EXE with the two paths as arguments.
"""

import json
import os
import re
import sys

try:
    import pya as kdb  # inside klayout, or the klayout wheel's pya
except ImportError:  # pragma: no cover
    import klayout.db as kdb

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sg13_dev  # noqa: E402

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# Length rules (um in the deck, nm here) that doc/layout_model.md, the frame
# or build_cell.py rely on.  Names as in sg13g2_tech_default.json.
LENGTH_RULES = [
    "grid",
    "Act_a", "Act_b",
    "NW_b1", "NW_c", "NW_d", "NW_e", "NW_f",
    "pSD_c", "pSD_c1", "pSD_d", "pSD_d1", "pSD_i", "pSD_j",
    "Gat_a", "Gat_b", "Gat_c", "Gat_d",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f",
    "M1_a", "M1_b", "M1_c", "M1_c1",
    "V1_a", "V1_b", "V1_c", "V1_c1",
    "Mn_a", "Mn_b", "Mn_c",
]
# Not in the deck's JSON, so not here: Mn_c1 (Metal2 endcap enclosure of Via1,
# checked only as M2.c1 = 0.05 um, hard-coded in sg13g2_maximal.drc) and M2_b
# (the Metal2 space rule is Mn_b, reported as M2.b).
# Area rules (um^2 in the deck, nm^2 here).
AREA_RULES = ["Act_d", "Gat_e", "M1_d", "Mn_d", "pSD_k"]

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUM_RE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(?:(meg|[fpnumkgt])(m)?)?$",
                    re.IGNORECASE)


class FootprintError(Exception):
    pass


def die(msg):
    sys.stderr.write("footprints.py: %s\n" % msg)
    sys.exit(1)


def spice_value(text):
    """SPICE number with an optional scale factor, in SI units."""
    m = NUM_RE.match(text.strip())
    if not m:
        raise ValueError("not a number: %r" % text)
    val = float(m.group(1))
    if m.group(2):
        val *= SCALE[m.group(2).lower()]
    return val


def to_nm(value_si, what):
    nm = value_si * 1e9
    r = round(nm)
    if abs(nm - r) > 1e-6 or r <= 0:
        raise ValueError("%s = %g m is not a positive whole number of nm" % (what, value_si))
    return int(r)


# End-of-line comments as ngspice takes them, after ';', '//' and a '$' after a
# blank. A '$' inside a word starts none.
COMMENT_RE = re.compile(r";|//|(?:^|(?<=\s))\$")


def logical_lines(path):
    """(line number, text) with '+' continuations joined and comments dropped."""
    out = []
    with open(path) as f:
        raw = f.read().splitlines()
    for no, line in enumerate(raw, 1):
        s = COMMENT_RE.split(line, 1)[0].rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+"):
            if not out:
                raise FootprintError("%s:%d: continuation line with nothing to continue" % (path, no))
            out[-1] = (out[-1][0], out[-1][1] + " " + s.lstrip()[1:])
            continue
        out.append((no, s.strip()))
    return out


def parse_devices(path):
    """[(lineno, line, pcell, w_total_nm, l_nm, ng)] of the MOS instance lines."""
    if not os.path.isfile(path):
        raise FootprintError("%s: no such SPICE file" % path)
    devices = []
    for no, line in logical_lines(path):
        where = "%s:%d: %r" % (path, no, line)
        first = line[0].lower()
        if first == ".":
            continue
        if first not in "xm":
            continue
        norm = re.sub(r"\s*=\s*", "=", line)
        toks = norm.split()
        pos = [t for t in toks if "=" not in t]
        params = {}
        for t in toks:
            if "=" in t:
                k, _, v = t.partition("=")
                params[k.lower()] = v
        if len(pos) < 2:
            raise FootprintError("%s: garbled instance line" % where)
        model = pos[-1]
        if model not in MODELS:
            if re.search(r"mos", model, re.IGNORECASE) or first == "m":
                raise FootprintError("%s: unsupported device model %r (only %s)"
                                     % (where, model, ", ".join(sorted(MODELS))))
            raise FootprintError("%s: instance of %r is not a sg13_lv_nmos/sg13_lv_pmos device"
                                 % (where, model))
        if len(pos) != 6:
            raise FootprintError("%s: garbled: expected NAME D G S B %s w=.. l=.. [ng=..]"
                                 % (where, model))
        for key in ("w", "l"):
            if key not in params:
                raise FootprintError("%s: garbled: no %s=" % (where, key))
        try:
            w = to_nm(spice_value(params["w"]), "w")
            l = to_nm(spice_value(params["l"]), "l")
            ngv = spice_value(params.get("ng", "1"))
            mv = spice_value(params.get("m", "1"))
        except ValueError as e:
            raise FootprintError("%s: garbled: %s" % (where, e))
        if ngv != int(ngv) or ngv < 1:
            raise FootprintError("%s: garbled: ng must be a whole number >= 1" % where)
        if mv != 1:
            raise FootprintError("%s: m=%s: the PCell does not draw a multiplier; use ng"
                                 % (where, params["m"]))
        devices.append((no, line, MODELS[model], w, l, int(ngv)))
    if not devices:
        raise FootprintError("%s: no sg13_lv_nmos or sg13_lv_pmos instance line" % path)
    return devices


def ensure_sg13_dev():
    if not sg13_dev.ensure_library():
        kpath = os.environ.get("KLAYOUT_PATH", "")
        die("PCell library SG13_dev not found (KLAYOUT_PATH=%r)" % kpath)


def pcell_limits(pcell):
    """The PCell's own declared minimum width and length, in nm."""
    lib = kdb.Library.library_by_name("SG13_dev")
    decl = lib.layout().pcell_declaration(pcell)
    vals = {p.name: p.default for p in decl.get_parameters()}
    return (to_nm(spice_value(vals["Wmin"]), "Wmin"), to_nm(spice_value(vals["Lmin"]), "Lmin"))


def um(nm):
    """nm as a PCell parameter string."""
    return "%dn" % nm


def measure(layout, pcell, w_total, l, ng):
    """Draw one size and measure it; raises FootprintError if it isn't what was asked."""
    wmin, lmin = pcell_limits(pcell)
    if w_total % ng:
        raise FootprintError("w=%dn over ng=%d is not a whole nm per finger" % (w_total, ng))
    wf = w_total // ng
    if wf < wmin:
        raise FootprintError("finger width %dn is below the PCell's Wmin %dn" % (wf, wmin))
    if l < lmin:
        raise FootprintError("l=%dn is below the PCell's Lmin %dn" % (l, lmin))
    cell = layout.create_cell(pcell, "SG13_dev", {"w": um(w_total), "l": um(l), "ng": str(ng)})
    if cell is None or cell.is_empty():
        raise FootprintError("the PCell drew nothing for w=%dn l=%dn ng=%d" % (w_total, l, ng))

    def region(ld):
        li = layout.find_layer(*ld)
        if li is None:
            return kdb.Region()
        return kdb.Region(cell.begin_shapes_rec(li))

    act_raw = region((1, 0))
    act = act_raw.merged()
    gp = region((5, 0)).merged()
    cont = region((6, 0)).merged()
    m1 = region((8, 0)).merged()
    if act.is_empty() or gp.is_empty() or cont.is_empty() or m1.is_empty():
        raise FootprintError("the PCell drew no Activ, GatPoly, Cont or Metal1")
    gates = sorted([p.bbox() for p in gp.each()], key=lambda b: b.left)
    channel = (act & gp).merged()
    chans = sorted([p.bbox() for p in channel.each()], key=lambda b: b.left)
    if len(gates) != ng or len(chans) != ng:
        raise FootprintError("the PCell drew %d gates for ng=%d" % (len(gates), ng))
    for b in chans:
        if b.width() != l or b.height() != wf:
            raise FootprintError("the PCell drew a %dx%d nm channel for l=%dn w/ng=%dn"
                                 % (b.width(), b.height(), l, wf))
    cont_boxes = [p.bbox() for p in cont.each()]
    edges = sorted(set([b.width() for b in cont_boxes] + [b.height() for b in cont_boxes]))
    if len(edges) != 1:
        raise FootprintError("contacts of unequal size %s" % edges)
    # Contact columns: contacts grouped by x range.
    col_x = sorted(set((b.left, b.right) for b in cont_boxes))
    if len(col_x) != ng + 1:
        raise FootprintError("%d contact columns for ng=%d" % (len(col_x), ng))
    # Diffusion columns: the PCell's per-column Activ boxes (those touching no gate).
    diff = []
    for x1, x2 in col_x:
        boxes = [p.bbox() for p in act_raw.each()
                 if p.bbox().left <= x1 and p.bbox().right >= x2
                 and (kdb.Region(p.bbox()) & gp).is_empty()]
        if boxes:
            diff.append([min(b.left for b in boxes), max(b.right for b in boxes)])
        else:  # no separate column box: the Activ between the neighbouring gates
            lo = max([g.right for g in gates if g.right <= x1] + [act.bbox().left])
            hi = min([g.left for g in gates if g.left >= x2] + [act.bbox().right])
            diff.append([lo, hi])
    cont_y = sorted(set((b.bottom, b.top) for b in cont_boxes))
    ab = act.bbox()
    mb = m1.bbox()
    pb = gp.bbox()
    return {
        "pcell": pcell,
        "w_total": w_total,
        "l": l,
        "ng": ng,
        "activ": [ab.left, ab.bottom, ab.right, ab.top],
        "gates": [[g.left, g.right] for g in gates],
        "poly_y": [pb.bottom, pb.top],
        "diffusion_columns": diff,
        "contact": edges[0],
        # extra facts for the engine, all measured:
        "channel_y": [chans[0].bottom, chans[0].top],
        "metal1_columns": [[x1, x2] for x1, x2 in sorted(set((p.bbox().left, p.bbox().right)
                                                              for p in m1.each()))],
        "metal1_y": [mb.bottom, mb.top],
        "contacts_y": [list(y) for y in cont_y],
    }


def read_rules():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        die("PDK_ROOT is not set")
    path = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                        "rule_decks", "sg13g2_tech_default.json")
    try:
        with open(path) as f:
            deck = json.load(f)["drc_rules"]
    except (OSError, ValueError, KeyError) as e:
        die("can't read the deck's rule file %s: %s" % (path, e))
    rules, areas = {}, {}
    for name in LENGTH_RULES:
        if name not in deck:
            die("rule %s is not in %s" % (name, path))
        rules[name] = int(round(float(deck[name]) * 1000))
    for name in AREA_RULES:
        if name not in deck:
            die("rule %s is not in %s" % (name, path))
        areas[name] = int(round(float(deck[name]) * 1e6))
    return rules, areas, path


def compact_json(doc):
    """Indented JSON with number lists kept on one line (stable, diff-friendly)."""
    text = json.dumps(doc, indent=1)
    flat = re.compile(r"\[\s*((?:-?\d+,\s*)*-?\d+)\s*\]")
    text = flat.sub(lambda m: "[" + ", ".join(x.strip() for x in m.group(1).split(",")) + "]", text)
    nested = re.compile(r"\[\s*((?:\[[-\d, ]*\],\s*)*\[[-\d, ]*\])\s*\]")
    text = nested.sub(lambda m: "[" + re.sub(r"\],\s*\[", "], [", m.group(1)) + "]", text)
    return text + "\n"


def run(spice, out):
    try:
        devices = parse_devices(spice)
    except (FootprintError, OSError, UnicodeDecodeError) as e:
        die(str(e))
    rules, areas, rules_path = read_rules()
    ensure_sg13_dev()
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    sizes = {}
    for no, line, pcell, w, l, ng in devices:
        key = (pcell, w, l, ng)
        if key in sizes:
            continue
        try:
            sizes[key] = measure(layout, pcell, w, l, ng)
        except FootprintError as e:
            die("%s:%d: %r: %s" % (spice, no, line, e))
    doc = {
        "source": os.path.basename(spice),
        "sizes": [sizes[k] for k in sorted(sizes)],
        "rules": rules,
        "rule_areas_nm2": areas,
        "rules_file": "rule_decks/sg13g2_tech_default.json",
    }
    d = os.path.dirname(os.path.abspath(out))
    os.makedirs(d, exist_ok=True)
    with open(out, "w") as f:
        f.write(compact_json(doc))


def main():
    g = globals()
    if "spice" in g and "out" in g:  # klayout -zz -r ... -rd spice=.. -rd out=..
        return run(str(g["spice"]), str(g["out"]))
    args = sys.argv[1:]
    if len(args) != 2 or "klayout" in os.path.basename(sys.argv[0]):
        die("usage: footprints.py SPICE_FILE OUT_JSON  "
            "(or klayout -zz -r footprints.py -rd spice=.. -rd out=..)")
    return run(args[0], args[1])


main()
