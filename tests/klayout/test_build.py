"""build_cell.py and write_lef.py on the hand-written tiny placement."""

import json
import pathlib

import klayout.db as kdb
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
TINY = ROOT / "tests" / "cases" / "placement_tiny.json"

# What the kit's sg13g2_stdcell cells contain.
KIT_LAYERS = {(1, 0), (5, 0), (6, 0), (8, 0), (8, 2), (8, 25), (14, 0), (31, 0),
              (19, 0), (10, 0), (10, 2), (10, 25), (189, 4)}


def read_gds(path):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cells()
    assert [c.name for c in top] == ["placement_tiny"]
    used = {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if not top[0].shapes(li).is_empty():
            used[(info.layer, info.datatype)] = top[0].shapes(li)
    return layout, top[0], used


@pytest.fixture(scope="module")
def tiny_gds(run_klayout, tmp_path_factory):
    gds = tmp_path_factory.mktemp("tiny") / "placement_tiny.gds"
    r = run_klayout("build_cell.py", place=TINY, out=gds)
    assert r.returncode == 0, r.stderr + r.stdout
    return gds


def test_tiny_builds_with_kit_layers_only(run_klayout, tiny_gds, tmp_path):
    gds = tiny_gds
    layout, top, used = read_gds(gds)
    assert set(used) <= KIT_LAYERS, sorted(set(used) - KIT_LAYERS)
    assert {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (14, 0), (31, 0)} <= set(used)
    assert top.bbox_per_layer(layout.layer(189, 4)) == kdb.Box(0, 0, 7680, 7560)
    labels = {(s.text.string, ld) for ld in ((8, 25), (10, 25)) for s in used[ld].each()}
    assert labels == {("A", (8, 25)), ("B", (8, 25)), ("Y", (8, 25)), ("VDD", (8, 25)),
                      ("VSS", (8, 25)), ("VDDL", (10, 25))}
    # the same input gives the same bytes
    again = tmp_path / "again.gds"
    assert run_klayout("build_cell.py", place=TINY, out=again).returncode == 0
    assert again.read_bytes() == gds.read_bytes()


def test_missing_key_fails(run_klayout, tmp_path):
    pl = json.loads(TINY.read_text())
    del pl["devices"][1]["mirror"]
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(pl))
    r = run_klayout("build_cell.py", place=bad, out=tmp_path / "bad.gds")
    assert r.returncode != 0
    assert "mirror" in r.stderr
    assert not (tmp_path / "bad.gds").exists()


def test_garbled_json_fails(run_klayout, tmp_path):
    bad = tmp_path / "garbled.json"
    bad.write_text(TINY.read_text()[:-40])
    r = run_klayout("build_cell.py", place=bad, out=tmp_path / "garbled.gds")
    assert r.returncode != 0
    assert "not valid JSON" in r.stderr
    assert not (tmp_path / "garbled.gds").exists()


def test_lef(run_klayout, tiny_gds, tmp_path):
    gds = tiny_gds
    lef = tmp_path / "placement_tiny.lef"
    r = run_klayout("write_lef.py", gds=gds, out=lef)
    assert r.returncode == 0, r.stderr + r.stdout
    text = lef.read_text()
    assert "SYMMETRY" not in text
    assert "  SIZE 7.68 BY 7.56 ;\n  SITE CoreSite ;\n" in text
    vddl = text[text.index("  PIN VDDL\n"):text.index("  END VDDL\n")]
    assert "    USE POWER ;\n" in vddl
    assert "      LAYER Metal2 ;\n        RECT 2.73 0.3 3.03 7.26 ;\n" in vddl
    assert "LAYER Metal1" not in vddl
    for pin, direction in (("A", "INPUT"), ("Y", "OUTPUT")):
        block = text[text.index("  PIN %s\n" % pin):text.index("  END %s\n" % pin)]
        assert "DIRECTION %s ;" % direction in block and "USE SIGNAL ;" in block
    assert "USE GROUND ;" in text[text.index("  PIN VSS\n"):]
    assert "  OBS\n    LAYER Metal1 ;\n" in text
    again = tmp_path / "again.lef"
    assert run_klayout("write_lef.py", gds=gds, out=again).returncode == 0
    assert again.read_text() == text


@pytest.mark.parametrize("offset, passes", [(0, True), (5, True), (1, False)])
def test_device_grid(run_klayout, tmp_path, offset, passes):
    pl = json.loads(TINY.read_text())
    pl["devices"][0]["x"] += offset
    place = tmp_path / "shifted.json"
    place.write_text(json.dumps(pl))
    r = run_klayout("build_cell.py", place=place, out=tmp_path / "shifted.gds")
    assert (r.returncode == 0) == passes, r.stderr
    if not passes:
        assert "off the 5 nm grid" in r.stderr


def test_lef_of_garbled_gds_fails(run_klayout, tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    r = run_klayout("write_lef.py", gds=bad, out=tmp_path / "garbled.lef")
    assert r.returncode != 0
    assert not (tmp_path / "garbled.lef").exists()


def test_lef_without_boundary_fails(run_klayout, tiny_gds, tmp_path):
    layout = kdb.Layout()
    layout.read(str(tiny_gds))
    layout.clear_layer(layout.find_layer(189, 4))
    bare = tmp_path / "bare.gds"
    layout.write(str(bare))
    r = run_klayout("write_lef.py", gds=bare, out=tmp_path / "bare.lef")
    assert r.returncode != 0
    assert "no prBoundary" in r.stderr


def test_bare_column_without_contact_fails(run_klayout, tmp_path):
    pl = json.loads(TINY.read_text())
    pl["bare"] = [[100, 4000, 400, 4500]]
    bad = tmp_path / "bare_empty.json"
    bad.write_text(json.dumps(pl))
    r = run_klayout("build_cell.py", place=bad, out=tmp_path / "bare_empty.gds")
    assert r.returncode != 0
    assert "holds no PCell contact" in r.stderr


def test_missing_bare_list_fails(run_klayout, tmp_path):
    pl = json.loads(TINY.read_text())
    del pl["bare"]
    bad = tmp_path / "no_bare.json"
    bad.write_text(json.dumps(pl))
    r = run_klayout("build_cell.py", place=bad, out=tmp_path / "no_bare.gds")
    assert r.returncode != 0
    assert "'bare'" in r.stderr
