#!/usr/bin/env python3
"""Draw a cell's GDS from the engine's placement file and the library frame.

Devices are SG13_dev PCells placed by the lower-left corner of their Activ box,
wires come from the placement, and rails, ties, wells, implants, pins and the
boundary come from klayout/frame.json. The cell is flattened and cut down to the
layers that the kit's own cells use. It runs under `klayout -zz -r` with
-rd place=... -rd out=..., as the Makefile calls it, or under $PYTHON_EXE with
the two paths as arguments.
"""

import json
import os
import sys

try:
    import pya as kdb  # inside klayout, or the klayout wheel's pya
except ImportError:  # pragma: no cover
    import klayout.db as kdb

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sg13_dev  # noqa: E402

# Drawing layers that a placement's "shapes" may use.
SHAPE_LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
}
PSD, NWELL = (14, 0), (31, 0)
PIN_LAYERS = {"Metal1": ((8, 0), (8, 2), (8, 25)),   # drawing, pin, text (kit's stdcells)
              "Metal2": ((10, 0), (10, 2), (10, 25))}
PR_BOUNDARY = (189, 4)
# What the kit's sg13g2_stdcell cells contain, and so all the output may contain.
ALLOWED = set(SHAPE_LAYERS.values()) | {PSD, NWELL, PR_BOUNDARY} | {
    ld for triple in PIN_LAYERS.values() for ld in triple}
# Layers kept from the PCells; their pSD, NWell, pin, text and marker layers go.
PCELL_KEEP = {(1, 0), (5, 0), (6, 0), (8, 0)}
MERGED = [(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), PSD, NWELL]
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
BANDS = ("n0", "p0", "p1", "n1", "vddl")
SUPPLIES = ("VDD", "VSS", "VDDL")
TEXT_SIZE = 200  # nm, as the kit's pin labels


class BuildError(Exception):
    pass


def die(msg):
    sys.stderr.write("build_cell.py: %s\n" % msg)
    sys.exit(1)


# ---------------------------------------------------------------- inputs

def need(obj, key, kind, where):
    if not isinstance(obj, dict):
        raise BuildError("%s is not an object" % where)
    if key not in obj:
        raise BuildError("%s: missing key %r" % (where, key))
    val = obj[key]
    if kind is int:
        ok = isinstance(val, int) and not isinstance(val, bool)
    elif kind is bool:
        ok = isinstance(val, bool)
    else:
        ok = isinstance(val, kind)
    if not ok:
        raise BuildError("%s: %r must be %s, not %r" % (where, key, kind.__name__, val))
    return val


def box_of(obj, key, where, grid):
    b = obj.get(key) if isinstance(obj, dict) else None
    if (not isinstance(b, list) or len(b) != 4
            or not all(isinstance(v, int) and not isinstance(v, bool) for v in b)):
        raise BuildError("%s: %r must be [x1, y1, x2, y2] in whole nm, not %r" % (where, key, b))
    if b[0] >= b[2] or b[1] >= b[3]:
        raise BuildError("%s: %r %r is empty or reversed" % (where, key, b))
    if any(v % grid for v in b):
        raise BuildError("%s: %r %r is off the %d nm grid" % (where, key, b, grid))
    return kdb.Box(*b)


def load_json(path, what):
    try:
        with open(path) as f:
            return json.load(f)
    except OSError as e:
        raise BuildError("can't read %s %s: %s" % (what, path, e.strerror))
    except ValueError as e:
        raise BuildError("%s %s is not valid JSON: %s" % (what, path, e))


def read_rules():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BuildError("PDK_ROOT is not set")
    path = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc",
                        "rule_decks", "sg13g2_tech_default.json")
    deck = load_json(path, "rule file").get("drc_rules", {})
    rules = {}
    for name in ("grid", "NW_e", "Cnt_a", "Cnt_c"):
        if name not in deck:
            raise BuildError("rule %s is not in %s" % (name, path))
        rules[name] = int(round(float(deck[name]) * 1000))
    return rules


def check_frame(frame):
    where = "frame.json"
    for key in ("site_width", "cell_height", "rail_width", "vdd_rail_y", "nwell_edge_extension",
                "psd_edge_extension", "tie_contact_pitch", "vddl_pin_x", "vddl_pin_width"):
        need(frame, key, int, where)
    for key in ("vss_rails_y", "vdd_nwell_y", "psd_device_y", "psd_tie_y", "substrate_tie_y",
                "nwell_tie_y", "vddl_pin_y"):
        need(frame, key, list, where)


def check_placement(pl, frame, grid):
    where = "placement"
    if not isinstance(pl, dict):
        raise BuildError("placement is not a JSON object")
    name = need(pl, "cell", str, where)
    if not name or any(c in name for c in " /\\\"'\t\n"):
        raise BuildError("placement: bad cell name %r" % name)
    sites = need(pl, "sites", int, where)
    width = need(pl, "width", int, where)
    height = need(pl, "height", int, where)
    if sites < 1 or width != sites * frame["site_width"]:
        raise BuildError("placement: width %d is not sites %d x %d" % (width, sites, frame["site_width"]))
    if height != frame["cell_height"]:
        raise BuildError("placement: height %d is not the frame's %d" % (height, frame["cell_height"]))
    cols = need(pl, "columns", dict, where)
    need(cols, "origin", int, "placement columns")
    need(cols, "pitch", int, "placement columns")
    devices = need(pl, "devices", list, where)
    bare = need(pl, "bare", list, where)
    for i, b in enumerate(bare):
        box_of({"box": b}, "box", "bare column %d" % i, grid)
    shapes = need(pl, "shapes", list, where)
    pins = need(pl, "pins", list, where)
    regions = need(pl, "regions", dict, where)
    need(pl, "vddl_pin", bool, where)
    names = set()
    for i, d in enumerate(devices):
        w = "device %d" % i
        dn = need(d, "name", str, w)
        w = "device %s" % dn
        if dn in names:
            raise BuildError("%s: name used twice" % w)
        names.add(dn)
        pc = need(d, "pcell", str, w)
        if pc not in MODELS:
            raise BuildError("%s: pcell %r is not nmos or pmos" % (w, pc))
        if need(d, "model", str, w) != MODELS[pc]:
            raise BuildError("%s: model %r does not match pcell %s" % (w, d["model"], pc))
        for key in ("w", "l", "ng"):
            if need(d, key, int, w) < 1:
                raise BuildError("%s: %s must be positive" % (w, key))
        if need(d, "band", str, w) not in BANDS:
            raise BuildError("%s: band %r is not one of %s" % (w, d["band"], ", ".join(BANDS)))
        for key in ("x", "y"):
            if need(d, key, int, w) % grid:
                raise BuildError("%s: %s=%d is off the %d nm grid" % (w, key, d[key], grid))
        need(d, "mirror", bool, w)
    for i, s in enumerate(shapes):
        w = "shape %d" % i
        if need(s, "layer", str, w) not in SHAPE_LAYERS:
            raise BuildError("%s: layer %r is not one of %s" % (w, s["layer"], ", ".join(SHAPE_LAYERS)))
        need(s, "net", str, w)
        box_of(s, "box", w, grid)
    pin_names = set()
    for i, p in enumerate(pins):
        w = "pin %d" % i
        pn = need(p, "name", str, w)
        if not pn or pn in SUPPLIES or any(c.isspace() for c in pn):
            raise BuildError("%s: %r is not a signal pin name" % (w, pn))
        if pn in pin_names:
            raise BuildError("%s: pin %s listed twice" % (w, pn))
        pin_names.add(pn)
        if need(p, "layer", str, w) not in PIN_LAYERS:
            raise BuildError("%s: pin layer %r is not Metal1 or Metal2" % (w, p["layer"]))
        box_of(p, "box", w, grid)
    island = [k for k in ("vddl_island_nwell", "vddl_island_psd") if k in regions]
    if len(island) == 1:
        raise BuildError("regions: %s without %s" % (
            island[0], ({"vddl_island_nwell", "vddl_island_psd"} - set(island)).pop()))
    for k in island:
        box_of(regions, k, "regions", grid)
    if island or regions.get("vdd_nwell_x1") is not None:
        x1 = need(regions, "vdd_nwell_x1", int, "regions")
        if x1 % grid:
            raise BuildError("regions: vdd_nwell_x1=%d is off the %d nm grid" % (x1, grid))


# ---------------------------------------------------------------- PCells

def ensure_sg13_dev():
    if not sg13_dev.ensure_library():
        kpath = os.environ.get("KLAYOUT_PATH", "")
        raise BuildError("PCell library SG13_dev not found (KLAYOUT_PATH=%r)" % kpath)


def pcell_variant(layout, cache, d):
    key = (d["pcell"], d["w"], d["l"], d["ng"])
    if key not in cache:
        params = {"w": "%dn" % (d["w"] * d["ng"]), "l": "%dn" % d["l"], "ng": str(d["ng"])}
        cell = layout.create_cell(d["pcell"], "SG13_dev", params)
        if cell is None or cell.is_empty():
            raise BuildError("device %s: the PCell drew nothing for %s" % (d["name"], params))
        act = kdb.Region(cell.begin_shapes_rec(layout.layer(1, 0))).merged()
        gp = kdb.Region(cell.begin_shapes_rec(layout.layer(5, 0))).merged()
        chans = list((act & gp).merged().each())
        if (len(chans) != d["ng"] or any(c.bbox().width() != d["l"] or c.bbox().height() != d["w"]
                                         for c in chans)):
            raise BuildError("device %s: the PCell can't draw w=%d l=%d ng=%d"
                             % (d["name"], d["w"], d["l"], d["ng"]))
        cache[key] = (cell, act.bbox())
    return cache[key]


# ---------------------------------------------------------------- drawing

class Drawer:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def li(self, ld):
        return self.layout.layer(ld[0], ld[1])

    def box(self, ld, b):
        self.top.shapes(self.li(ld)).insert(b)

    def text(self, ld, s, x, y):
        t = kdb.Text(s, kdb.Trans(x, y))
        t.size = TEXT_SIZE
        t.halign = kdb.HAlign.HAlignCenter
        t.valign = kdb.VAlign.VAlignCenter
        self.top.shapes(self.li(ld)).insert(t)

    def pin(self, layer, name, b):
        _, pin_ld, text_ld = PIN_LAYERS[layer]
        self.box(pin_ld, b)
        c = b.center()
        self.text(text_ld, name, c.x, c.y)


def tie_contacts(x1, x2, yc, frame, rules):
    """Tie contacts on the kit's grid (centres at pitch/2 + k pitch) inside Activ [x1, x2]."""
    pitch, a, enc = frame["tie_contact_pitch"], rules["Cnt_a"], rules["Cnt_c"]
    out = []
    k = 0
    while True:
        cx = pitch // 2 + k * pitch
        if cx + a // 2 > x2 - enc:
            break
        if cx - a // 2 >= x1 + enc:
            out.append(kdb.Box(cx - a // 2, yc - a // 2, cx + a // 2, yc + a // 2))
        k += 1
    return out


def draw_frame(dr, pl, frame, rules):
    W, H = pl["width"], pl["height"]
    half = frame["rail_width"] // 2
    m1 = PIN_LAYERS["Metal1"][0]
    regions = pl["regions"]
    island = "vddl_island_nwell" in regions
    nw_ext, psd_ext = frame["nwell_edge_extension"], frame["psd_edge_extension"]
    x1 = regions.get("vdd_nwell_x1")
    if x1 is None:
        x1 = -nw_ext

    # rails, pins and labels
    rails = [(y, "VSS") for y in frame["vss_rails_y"]] + [(frame["vdd_rail_y"], "VDD")]
    for y, net in rails:
        b = kdb.Box(0, y - half, W, y + half)
        dr.box(m1, b)
        dr.pin("Metal1", net, b)

    # substrate ties under the VSS rails
    for (y1, y2) in frame["substrate_tie_y"]:
        dr.box((1, 0), kdb.Box(0, y1, W, y2))
        for c in tie_contacts(0, W, (y1 + y2) // 2, frame, rules):
            dr.box((6, 0), c)
    for (y1, y2) in frame["psd_tie_y"]:
        dr.box(PSD, kdb.Box(-psd_ext, y1, W + psd_ext, y2))

    # NWell ties under the VDD rail, NW_e inside the VDD NWell
    t1, t2 = frame["nwell_tie_y"]
    ax1 = x1 + rules["NW_e"]
    if ax1 < W:
        dr.box((1, 0), kdb.Box(ax1, t1, W, t2))
        for c in tie_contacts(ax1, W, (t1 + t2) // 2, frame, rules):
            dr.box((6, 0), c)

    # VDD NWell and the pSD of its device rows
    n1, n2 = frame["vdd_nwell_y"]
    if x1 < W + nw_ext:
        dr.box(NWELL, kdb.Box(x1, n1, W + nw_ext, n2))
    px1 = max(x1, -psd_ext)
    if px1 < W + psd_ext:
        for (y1, y2) in frame["psd_device_y"]:
            dr.box(PSD, kdb.Box(px1, y1, W + psd_ext, y2))

    # VDDL island
    if island:
        dr.box(NWELL, kdb.Box(*regions["vddl_island_nwell"]))
        dr.box(PSD, kdb.Box(*regions["vddl_island_psd"]))

    # VDDL pin, on cells with a VDDL port
    if pl["vddl_pin"]:
        vx, vw = frame["vddl_pin_x"], frame["vddl_pin_width"]
        vy1, vy2 = frame["vddl_pin_y"]
        b = kdb.Box(vx - vw // 2, vy1, vx + vw // 2, vy2)
        dr.box(PIN_LAYERS["Metal2"][0], b)
        dr.pin("Metal2", "VDDL", b)

    # prBoundary, with the property that the kit's cells carry
    pid = dr.layout.properties_id([[126, "oaBoundary:pr"]])
    dr.top.shapes(dr.li(PR_BOUNDARY)).insert(kdb.Box(0, 0, W, H), pid)


def build(place, out, frame_path):
    frame = load_json(frame_path, "frame file")
    check_frame(frame)
    rules = read_rules()
    pl = load_json(place, "placement file")
    check_placement(pl, frame, rules["grid"])

    ensure_sg13_dev()
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(pl["cell"])

    # devices
    cache = {}
    for d in pl["devices"]:
        cell, a = pcell_variant(layout, cache, d)
        if d["mirror"]:
            t = kdb.Trans(kdb.Trans.M90, d["x"] + a.right, d["y"] - a.bottom)
        else:
            t = kdb.Trans(d["x"] - a.left, d["y"] - a.bottom)
        top.insert(kdb.CellInstArray(cell.cell_index(), t))

    # The frame replaces the PCells' own pSD and NWell.
    top.flatten(-1, True)
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if (info.layer, info.datatype) not in PCELL_KEEP:
            top.shapes(li).clear()

    # Stack columns keep their diffusion without contacts or Metal1, as the
    # kit leaves the inner nodes of its series stacks.
    for b in pl["bare"]:
        box = kdb.Box(*b)
        for ld in ((6, 0), (8, 0)):
            shapes = top.shapes(layout.layer(*ld))
            inside = [sh for sh in shapes.each() if box.contains(sh.bbox().p1) and box.contains(sh.bbox().p2)]
            if ld == (6, 0) and not inside:
                raise BuildError("bare column %s holds no PCell contact" % b)
            for sh in inside:
                shapes.erase(sh)

    # wires and pins
    dr = Drawer(layout, top)
    for s in pl["shapes"]:
        dr.box(SHAPE_LAYERS[s["layer"]], kdb.Box(*s["box"]))
    for p in pl["pins"]:
        b = kdb.Box(*p["box"])
        drawn = kdb.Region([kdb.Box(*s["box"]) for s in pl["shapes"]
                            if s["net"] == p["name"] and s["layer"] == p["layer"]])
        if not (kdb.Region(b) - drawn).is_empty():
            raise BuildError("pin %s: box %s is not covered by %s shapes of net %s"
                             % (p["name"], p["box"], p["layer"], p["name"]))
        dr.pin(p["layer"], p["name"], b)
    draw_frame(dr, pl, frame, rules)

    # merge, check and write
    for ld in MERGED:
        li = layout.find_layer(*ld)
        if li is None:
            continue
        merged = kdb.Region(top.shapes(li)).merged()
        top.shapes(li).clear()
        top.shapes(li).insert(merged)

    extra = sorted("%d/%d" % (layout.get_info(li).layer, layout.get_info(li).datatype)
                   for li in layout.layer_indexes()
                   if not top.shapes(li).is_empty()
                   and (layout.get_info(li).layer, layout.get_info(li).datatype) not in ALLOWED)
    if extra:
        raise BuildError("internal: layers %s left in the cell" % ", ".join(extra))
    others = [c.name for c in layout.each_cell() if c.cell_index() != top.cell_index()]
    for name in others:
        c = layout.cell(name)
        if c is not None:
            layout.delete_cell(c.cell_index())

    d = os.path.dirname(os.path.abspath(out))
    os.makedirs(d, exist_ok=True)
    opts = kdb.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    opts.deselect_all_layers()
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if (info.layer, info.datatype) in ALLOWED:
            opts.add_layer(li, kdb.LayerInfo(info.layer, info.datatype))
    layout.write(out, opts)


def main():
    g = globals()
    if "place" in g and "out" in g:  # klayout -zz -r build_cell.py -rd place=.. -rd out=..
        place, out, frame = str(g["place"]), str(g["out"]), g.get("frame")
    else:
        kv = {}
        pos = []
        for a in sys.argv[1:]:
            k, eq, v = a.partition("=")
            if eq and k in ("place", "out", "frame"):
                kv[k] = v
            else:
                pos.append(a)
        if "place" not in kv and pos:
            kv["place"] = pos.pop(0)
        if "out" not in kv and pos:
            kv["out"] = pos.pop(0)
        if "place" not in kv or "out" not in kv or pos:
            die("usage: build_cell.py PLACE.json OUT.gds [frame=frame.json]  "
                "or klayout -zz -r build_cell.py -rd place=PLACE.json -rd out=OUT.gds")
        place, out, frame = kv["place"], kv["out"], kv.get("frame")
    if not frame:
        frame = os.path.join(os.path.dirname(os.path.abspath(__file__)), "frame.json")
    try:
        build(place, out, str(frame))
    except BuildError as e:
        die("%s: %s" % (place, e))


main()
