"""The sizing runner's decisions and the files that it writes for ngspice.

The cases of last_working() check the lowest working step, and those of
device_size() which sizes the command line lets through. simulate() runs with a
stand-in for ngspice, to check the files that it writes. The sweep's cases are in
test_sweep.py, and those of the static and island_off decks in test_settling.py.
"""

import argparse
import re

import pytest


def test_netlists_of_one_name_run_apart(runner):
    first = runner.netlist_variant("a/daxlate.spice", ".subckt x\n")
    second = runner.netlist_variant("b/daxlate.spice", ".subckt y\n")
    assert first != second
    assert first == runner.netlist_variant("c/daxlate.spice", ".subckt x\n")


# Lowest working step

@pytest.mark.parametrize("pattern, above, expected", [
    ("FPP", None, None),
    ("FPP", 0.42, 0.42),
    ("PPF", None, 0.78),
    ("PPFP", None, 0.78),
    ("PPFPP", None, 0.78),
    ("PPP", None, 0.76),
])
def test_last_working(runner, pattern, above, expected):
    works = {round(0.80 - 0.02 * step, 3): mark == "P" for step, mark in enumerate(pattern)}
    assert runner.last_working(works, above) == expected


# Device sizes on the command line

@pytest.mark.parametrize("text, expected", [
    ("XMN1=5x0.63", ("XMN1", (5, 0.63, None))),
    ("XMP1=1x0.30x0.13", ("XMP1", (1, 0.30, 0.13))),
    ("XMP1=1x0.30x0.64", ("XMP1", (1, 0.30, 0.64))),
    ("XMP2=1x0.30x1.66", ("XMP2", (1, 0.30, 1.66))),
    ("XMP2=1x0.30x4.21", ("XMP2", (1, 0.30, 4.21))),
])
def test_size_accepted(runner, text, expected):
    assert runner.device_size(text) == expected


@pytest.mark.parametrize("text", [
    "XMP1=1x0.30x0.65",
    "XMP1=1x0.30x0.63",
    "XMP1=1x0.30x0.12",
    "XMP1=1x0.30x4.72",
])
def test_length_off_grid_refused(runner, text):
    with pytest.raises(argparse.ArgumentTypeError, match="column grid"):
        runner.device_size(text)


@pytest.mark.parametrize("text", [
    "XMP1=1x0.30x0.6.4",
    "XMP1=1x0.30x",
    "XMP1=1x0.30x0.64u",
    "XMP1=1x0.30x-0.64",
    "XMP1=1x0.30x0.64x0.64",
])
def test_garbled_length_refused(runner, text):
    with pytest.raises(argparse.ArgumentTypeError, match="expected NAME=FINGERSxWIDTH"):
        runner.device_size(text)


def test_length_written_to_schematic(runner):
    text = runner.resized({"XMP1": (1, 0.30, 2.17), "XMN1": (3, 0.63, None)})
    assert re.search(r"^XMP1 .* w=0\.30u l=2\.17u ng=1 ", text, re.M)
    assert re.search(r"^XMN1 .* w=1\.89u l=0\.13u ng=3 ", text, re.M)


# Another netlist of the cell

def test_other_netlist_read(runner, tmp_path):
    netlist = tmp_path / "extracted.spice"
    netlist.write_text(f"* extracted\n.subckt {runner.cell} A X VDD VDDL VSS\nX0 X a VSS VSS sg13_lv_nmos w=0.63u l=0.13u\n.ends\n")
    assert "X0 X a VSS" in runner.other_netlist(netlist)


@pytest.mark.parametrize("text", [
    "",
    ".subckt CELL A X VDD VSS VDDL\n.ends\n",
    ".subckt OTHER A X VDD VDDL VSS\n.ends\n",
])
def test_other_netlist_without_the_cell_fails(runner, tmp_path, text):
    other = "daxlate_lsh_1" if runner.cell == "daxlate_lshc_1" else "daxlate_lshc_1"
    netlist = tmp_path / "other.spice"
    netlist.write_text(text.replace("OTHER", other).replace("CELL", runner.cell))
    with pytest.raises(runner.Failed, match=f"has no .subckt {runner.cell} "):
        runner.other_netlist(netlist)


def test_missing_netlist_fails(runner, tmp_path):
    with pytest.raises(runner.Failed, match="cannot read"):
        runner.other_netlist(tmp_path / "missing.spice")


# Files written for ngspice

def test_corner_values_written_for_ngspice(runner, monkeypatch, tmp_path):
    """The deck's corner file carries the corner's own nominal VDDL and the cell's name."""
    monkeypatch.setattr(runner, "build", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    init = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("* start-up\n")
    monkeypatch.setattr("subprocess.run", lambda *args, **kwargs: argparse.Namespace(returncode=0, stdout="", stderr=""))

    for corner in ("tt", "ss"):
        _, folder = runner.simulate(corner, "static", "static", "* cell\n", "schematic", files={"timing.inc": "* times\n"})
        assert f".param vddl_nominal = {runner.nominal[corner]:.3f}" in (folder / "corner.inc").read_text()
        assert (folder / "timing.inc").read_text() == "* times\n"
        deck = (folder / "static.cir").read_text()
        assert f"xcell a x vdd vddl vss {runner.cell}\n" in deck
        assert not re.search(r"\bCELL\b", deck)

    # The benches' runners probe no inner node and use signoff's header.
    assert ".csparam inner = 1" in (folder / "corner.inc").read_text()
    runner.inner = False
    runner.conditions = {"ss": {"vdd": 1.32, "vddl_scale": 0.9, "header": ".param vdd=1.32\n.param vddl_scale=0.9\n"}}
    _, folder = runner.simulate("ss", "sweep", "sweep", "* cell\n", "extracted")
    written = (folder / "corner.inc").read_text()
    assert written.startswith(".param vdd=1.32\n.param vddl_scale=0.9\n")
    assert ".csparam inner = 0" in written
    assert "cornerMOSlv" not in written
