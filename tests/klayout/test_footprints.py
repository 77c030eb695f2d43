"""footprints.py: sizes measured from the PCells, rule values from the deck."""

import json


def test_sizes_and_rules(run_klayout, tmp_path):
    sp = tmp_path / "inv.spice"
    sp.write_text(".subckt inv Y A VDD VSS\n"
                  "XMN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1\n"
                  "XMN2 Y A VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1 m=1\n"
                  "XMP1 Y A VDD VDD sg13_lv_pmos w=2.00u\n+ l=0.13u ng=2 m=1\n.ends\n")
    out = tmp_path / "fp.json"
    r = run_klayout("footprints.py", spice=sp, out=out)
    assert r.returncode == 0, r.stderr + r.stdout
    doc = json.loads(out.read_text())
    sizes = {(s["pcell"], s["w_total"], s["ng"]): s for s in doc["sizes"]}
    assert set(sizes) == {("nmos", 500, 1), ("pmos", 2000, 2)}
    n = sizes[("nmos", 500, 1)]
    assert n["activ"][3] - n["activ"][1] == 500 and len(n["gates"]) == 1
    p = sizes[("pmos", 2000, 2)]
    assert len(p["gates"]) == 2 and len(p["diffusion_columns"]) == 3
    assert all(g[1] - g[0] == 130 for g in p["gates"])
    assert doc["rules"]["M1_b"] == 180 and doc["rules"]["NW_b1"] == 1800


def test_garbled_line_is_named(run_klayout, tmp_path):
    sp = tmp_path / "bad.spice"
    sp.write_text(".subckt bad Y A VDD VSS\nXMN1 Y A VSS VSS sg13_lv_nmos w=0.5u ng=1\n.ends\n")
    r = run_klayout("footprints.py", spice=sp, out=tmp_path / "fp.json")
    assert r.returncode != 0
    assert "bad.spice:2" in r.stderr and "no l=" in r.stderr
