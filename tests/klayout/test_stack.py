"""A stack of four PMOS through the engine and build_cell.py: the three inner
columns keep their diffusion but lose the PCells' contacts and Metal1."""

import json
import os
import pathlib
import subprocess

import klayout.db as kdb

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "engine"
ENGINE = ROOT / "build" / "engine" / "daxlate-place"
DECK = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
        / "drc" / "rule_decks" / "sg13g2_tech_default.json")


def test_stack_columns_are_bare(run_klayout, tmp_path):
    assert ENGINE.is_file(), "the engine is not built; run make engine first"
    footprints = tmp_path / "stack4_footprints.json"
    r = run_klayout("footprints.py", spice=CASES / "stack4.spice", out=footprints)
    assert r.returncode == 0, r.stderr + r.stdout

    place = tmp_path / "stack4.json"
    r = subprocess.run([str(ENGINE), "--spice", str(CASES / "stack4.spice"), "--floor", str(CASES / "stack4.floor"),
                        "--rules", str(DECK), "--footprints", str(footprints),
                        "--frame", str(ROOT / "klayout" / "frame.json"),
                        "--out", str(place), "--report", str(tmp_path / "stack4.report")],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr + r.stdout
    assert "width_sites 6\n" in r.stdout

    pl = json.loads(place.read_text())
    assert len(pl["bare"]) == 3
    gds = tmp_path / "stack4.gds"
    r = run_klayout("build_cell.py", place=place, out=gds)
    assert r.returncode == 0, r.stderr + r.stdout

    # Device columns are 0, 2, 4, 6 and 8 at x = 330 + 255 c. The outer two
    # carry Y and VDD, and only they may hold contacts in the p0 band.
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    band = kdb.Box(0, 2700, pl["width"], 3300)
    contacts = [s.bbox().center().x for s in top.shapes(layout.layer(6, 0)).each() if band.contains(s.bbox().center())]
    columns = sorted({round((x - 330) / 255) for x in contacts})
    assert columns == [0, 8], columns
    metal = kdb.Region(top.shapes(layout.layer(8, 0))) & kdb.Region(band)
    for column in (2, 4, 6):
        x = 330 + 255 * column
        assert (metal & kdb.Region(kdb.Box(x - 80, 2800, x + 80, 3300))).is_empty(), column
    activ = (kdb.Region(top.shapes(layout.layer(1, 0))) & kdb.Region(band)).merged()
    assert activ.count() == 1, "the stack is one strip of diffusion"
