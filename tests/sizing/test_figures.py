"""The sizing runner's decisions on ngspice logs written by hand.

simulate() is replaced by a function that hands back a fixed log, so these cases
check how last_working(), static() and static_figures() read and judge the figures,
without running ngspice. The cases of device_size() check which sizes the command
line lets through. The sweep's cases are in test_sweep.py.
"""

import argparse
import re

import pytest

# VDD of each corner, from the sizing note's conditions
VDD = {"tt": 1.20, "ss": 1.32}
HAIR = 1e-5


@pytest.fixture
def feed(runner, monkeypatch, tmp_path):
    def install(logs):
        def simulate(corner, deck, folder_name, schematic, variant, steps=None):
            folder = tmp_path / corner / folder_name
            folder.mkdir(parents=True, exist_ok=True)
            log = logs[folder_name]
            return (log(steps) if callable(log) else log), folder
        monkeypatch.setattr(runner, "simulate", simulate)
    return install


def log(*lines):
    return "\n".join(["Note: No compatibility mode selected!", "Circuit: * test", *lines, "ngspice-45 done", ""])


def state_line(state, vdd, q1_held, q2_held, from_vdd, from_vddl, out=None):
    q1 = vdd * q1_held if state else vdd * (1 - q1_held)
    q2 = vdd * (1 - q2_held) if state else vdd * q2_held
    out = vdd * state if out is None else out
    values = (out, q1, vdd - q1, q2, vdd - q2, from_vdd, from_vddl)
    return f"state {state} " + " ".join(f"{value:.6g}" for value in values)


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


# Worst of the two states

def corner_with_states(runner, feed, vdd, states):
    feed({"static": log(*(state_line(state, vdd, *states[state]) for state in (0, 1)))})
    return runner.static_figures("tt", "", "schematic")


@pytest.mark.parametrize("higher", [0, 1])
def test_supply_of_worse_state(runner, feed, higher):
    # The higher state draws less from VDD alone, so VDDL has to be counted to pick it.
    states = {higher: (1e-6, 1e-6, 6e-10, 3e-10), 1 - higher: (1e-6, 1e-6, 7e-10, 1e-11)}
    figures = corner_with_states(runner, feed, VDD["tt"], states)

    assert figures[f"a{higher}_supply_na"] == pytest.approx(0.90, rel=1e-4)
    assert figures[f"a{1 - higher}_supply_na"] == pytest.approx(0.71, rel=1e-4)
    assert figures["supply_na"] == pytest.approx(0.90, rel=1e-4)


@pytest.mark.parametrize("state, node", [(0, "q1"), (0, "q2"), (1, "q1"), (1, "q2")])
def test_held_worst(runner, feed, state, node):
    held = {(0, "q1"): 3e-6, (0, "q2"): 4e-9, (1, "q1"): 6e-9, (1, "q2"): 2e-6}
    held[state, node] = 5e-5
    states = {s: (held[s, "q1"], held[s, "q2"], 7e-10, 2e-11) for s in (0, 1)}
    figures = corner_with_states(runner, feed, VDD["tt"], states)

    for (s, n), value in held.items():
        assert figures[f"a{s}_{n}_held"] == pytest.approx(value, rel=1e-3)
    assert figures["held_worst"] == pytest.approx(5e-5, rel=1e-3)


# Missing or garbled logs

@pytest.mark.parametrize("order", [(), (0,), (1,), (1, 0), (0, 0, 1)])
def test_static_states_missing_or_out_of_order(runner, feed, order):
    vdd = VDD["tt"]
    feed({"static": log(*(state_line(state, vdd, 1e-6, 2e-6, 7e-10, 2e-11) for state in order))})
    with pytest.raises(runner.Failed):
        runner.static("tt", "", "schematic")


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("inside", [True, False])
def test_static_x_threshold(runner, feed, corner, state, inside):
    vdd = VDD[corner]
    threshold, inward = (0.9 * vdd, 1) if state else (0.1 * vdd, -1)
    out = threshold + (inward if inside else -inward) * HAIR
    lines = [state_line(s, vdd, 1e-6, 2e-6, 7e-10, 2e-11, out if s == state else None) for s in (0, 1)]
    feed({"static": log(*lines)})

    if inside:
        assert runner.static(corner, "", "schematic")["a0_supply_na"] == pytest.approx(0.72, rel=1e-4)
    else:
        with pytest.raises(runner.Failed):
            runner.static(corner, "", "schematic")


def test_garbled_state(runner, feed):
    vdd = VDD["tt"]
    fields = state_line(0, vdd, 1e-6, 2e-6, 7e-10, 2e-11).split()
    fields[-2] = "7.0.3E-10"
    feed({"static": log(" ".join(fields), state_line(1, vdd, 1e-6, 2e-6, 7e-10, 2e-11))})
    with pytest.raises(runner.Failed):
        runner.static("tt", "", "schematic")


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
        _, folder = runner.simulate(corner, "static", "static", "* cell\n", "schematic")
        assert f".param vddl_nominal = {runner.nominal[corner]:.3f}" in (folder / "corner.inc").read_text()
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
