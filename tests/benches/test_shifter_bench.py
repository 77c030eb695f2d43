"""The shifter benches' reading of signoff's corner and their printed figures.

The decks' own decisions are the sizing runner's, tested in tests/sizing. These
cases check what the bench adds: the nominal VDDL from signoff's parameters, the
header it keeps, the lines of a sweep with and without a working range, and the
supply-down runs, on logs and figures written by hand.
"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("shifter_bench", ROOT / "benches" / "shifter_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)
import edges  # noqa: E402, the bench puts the sizing runner's folder on the path

HEADER = """\
* ss
.lib /kit/cornerMOSlv.lib mos_ss
.temp 0
.param vdd=1.32
.param vddl=0.36
.param vddl_scale=0.9
.param vddl_ref=0.54
"""


@pytest.fixture
def environ(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    return {"SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.32", "SIGNOFF_VDDL_SCALE": "0.9",
            "SIGNOFF_VDDL": "0.36", "SIGNOFF_VDDL_REF": "0.54", "SIGNOFF_HEADER": str(header),
            "SIGNOFF_DIR": str(tmp_path)}


# Nominal VDDL and header

@pytest.mark.parametrize("cell, nominal", [("daxlate_lsh_1", 0.40), ("daxlate_lshc_1", 0.60)])
def test_nominal_from_the_cells_parameter(environ, cell, nominal):
    corner, condition, found = bench.conditions(environ, cell)
    assert corner == "ss"
    assert found == pytest.approx(nominal)
    assert condition["vdd"] == pytest.approx(1.32)
    assert condition["vddl_scale"] == pytest.approx(0.9)


def test_header_loses_only_its_vddl_lines(environ):
    _, condition, _ = bench.conditions(environ, "daxlate_lsh_1")
    kept = condition["header"].splitlines()
    assert ".param vdd=1.32" in kept and ".param vddl_scale=0.9" in kept and ".temp 0" in kept
    assert ".param vddl=0.36" not in kept and ".param vddl_ref=0.54" not in kept


@pytest.mark.parametrize("key", ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDL_SCALE", "SIGNOFF_VDDL", "SIGNOFF_HEADER"])
def test_missing_parameter_fails(environ, key):
    del environ[key]
    with pytest.raises(bench.Failed, match=key):
        bench.conditions(environ, "daxlate_lsh_1")


@pytest.mark.parametrize("key, text", [("SIGNOFF_VDD", "1.32V"), ("SIGNOFF_VDDL_SCALE", ""), ("SIGNOFF_VDDL", "x")])
def test_garbled_parameter_fails(environ, key, text):
    environ[key] = text
    with pytest.raises(bench.Failed, match="not a number"):
        bench.conditions(environ, "daxlate_lsh_1")


def test_zero_scale_fails(environ):
    environ["SIGNOFF_VDDL_SCALE"] = "0"
    with pytest.raises(bench.Failed, match="positive"):
        bench.conditions(environ, "daxlate_lsh_1")


def test_missing_header_file_fails(environ, tmp_path):
    environ["SIGNOFF_HEADER"] = str(tmp_path / "none.spice")
    with pytest.raises(bench.Failed, match="header"):
        bench.conditions(environ, "daxlate_lsh_1")


def test_header_without_vdd_fails(environ, tmp_path):
    header = tmp_path / "no_vdd.spice"
    header.write_text(HEADER.replace(".param vdd=1.32\n", ""))
    environ["SIGNOFF_HEADER"] = str(header)
    with pytest.raises(bench.Failed, match="no vdd"):
        bench.conditions(environ, "daxlate_lsh_1")


# Sweep lines

def figures(vddl_min, first_edges=None, below=0, converts=1, steady=None):
    found = {"vddl_min_first_edges": first_edges if first_edges is not None else vddl_min,
             "vddl_min_coarse": vddl_min, "vddl_min": vddl_min, "vddl_first_failure": None,
             "steps_working_below_failure": below, "converts_at_nominal": converts, "steady": steady or {}}
    if converts:
        found |= {"rise_delay_ns": 355.8, "fall_delay_ns": 438.9, "first_rise_delay_ns": 300.0, "first_fall_delay_ns": 460.0}
    return found


def parsed(lines):
    return dict(line.split(" = ") for line in lines)


def test_working_range_prints_its_bottom():
    lines = parsed(bench.sweep_lines(figures(0.392, first_edges=0.40), 1.32))
    assert lines["vddl_min"] == "0.392"
    assert lines["vddl_min_first_edges"] == "0.4"
    assert lines["no_conversion"] == "0"
    assert lines["rise_delay_ns"] == "355.8"
    assert lines["first_fall_delay_ns"] == "460"


def test_steady_steps_printed():
    edge = edges.Edge(True, True, 100.0)
    run = edges.Run(False, True, [edge, edge, edge])
    steady = {0.40: (True, run), 0.38: (False, run)}
    lines = parsed(bench.sweep_lines(figures(0.40, steady=steady), 1.32))
    assert lines["steady_1_vddl"] == "0.400" and lines["steady_1_converts"] == "1"
    assert lines["steady_2_vddl"] == "0.380" and lines["steady_2_converts"] == "0"


def test_no_working_step_stands_above_the_start():
    lines = parsed(bench.sweep_lines(figures(None, below=0, converts=0), 1.32))
    assert lines["vddl_min"] == "1.340"
    assert lines["no_conversion"] == "1"
    assert "rise_delay_ns" not in lines


def test_failing_step_above_working_ones():
    """VDD fails and lower steps work: the range from VDD is empty, so the row must fail
    on its figure, and no_conversion stays 0 because some steps convert."""
    lines = parsed(bench.sweep_lines(figures(None, below=12, converts=1), 1.20))
    assert lines["vddl_min"] == "1.220"
    assert lines["no_conversion"] == "0"
    assert lines["steps_working_below_failure"] == "12"


def test_steady_state_failing_everywhere():
    """First edges convert down to 0.40 V, but no steady-state run converts up to VDD."""
    lines = parsed(bench.sweep_lines(figures(None, first_edges=0.40, converts=0), 1.32))
    assert lines["vddl_min"] == "1.340"
    assert lines["no_conversion"] == "0"


# Supply-down runs

@pytest.fixture
def runner(tmp_path):
    return bench.Runner("daxlate_lsh_1", {"ss": 0.40}, build=tmp_path)


def feed(runner, monkeypatch, tmp_path, text):
    def simulate(corner, deck, folder_name, schematic, variant, steps=None):
        return text, tmp_path
    monkeypatch.setattr(runner, "simulate", simulate)


def test_supplies_read_both_cases(runner, monkeypatch, tmp_path):
    feed(runner, monkeypatch, tmp_path, "supply vddl_off 1e-9 2e-12 0\nsupply vdd_off 3e-12 0 4e-13\n")
    found = runner.supplies("ss", "", "extracted")
    assert found["vddl_off_x_v"] == pytest.approx(1e-9)
    assert found["vddl_off_supply_na"] == pytest.approx(0.002)
    assert found["vdd_off_supply_na"] == pytest.approx(0.0004)


@pytest.mark.parametrize("text", ["supply vddl_off 1e-9 2e-12 0\n",
                                  "supply vdd_off 3e-12 0 4e-13\nsupply vddl_off 1e-9 2e-12 0\n",
                                  "supply vddl_off 1e-9 2e-12\nsupply vdd_off 3e-12 0 4e-13\n",
                                  "supply vddl_off 1e-9 2e-12 x\nsupply vdd_off 3e-12 0 4e-13\n"])
def test_supplies_missing_or_garbled_fail(runner, monkeypatch, tmp_path, text):
    feed(runner, monkeypatch, tmp_path, text)
    with pytest.raises(bench.Failed, match="two cases"):
        runner.supplies("ss", "", "extracted")


# Command line

@pytest.mark.parametrize("argv", [[], ["sweep"], ["settle", "daxlate_lsh_1"], ["sweep", "nokit_cell"]])
def test_usage(environ, argv):
    assert bench.main(argv, environ) == 2


def test_missing_run_folder_fails(environ):
    del environ["SIGNOFF_DIR"]
    assert bench.main(["static", "daxlate_lsh_1"], environ) == 1


def test_missing_netlist_fails(environ):
    assert bench.main(["static", "daxlate_lsh_1"], environ) == 1


# A whole sweep through main()

@pytest.fixture
def sweep_run(environ, tmp_path, monkeypatch):
    """main() on a sweep whose figures are given, returning its exit and output."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt daxlate_lsh_1 A X VDD VDDL VSS\n.ends\n")
    environ["SIGNOFF_NETLIST"] = str(netlist)

    def run(found, capsys):
        monkeypatch.setattr(bench.Runner, "sweep_figures", lambda self, corner, schematic, variant: found)
        code = bench.main(["sweep", "daxlate_lsh_1"], environ)
        return code, parsed(line for line in capsys.readouterr().out.splitlines())
    return run


def test_sweep_printed_by_main(sweep_run, capsys):
    code, lines = sweep_run(figures(0.392), capsys)
    assert code == 0
    assert lines["nominal_vddl"] == "0.400"
    assert lines["vddl_min"] == "0.392"
    assert lines["fall_delay_ns"] == "438.9"


def test_sweep_failure_fails_main(environ, tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt daxlate_lsh_1 A X VDD VDDL VSS\n.ends\n")
    environ["SIGNOFF_NETLIST"] = str(netlist)

    def fails(self, corner, schematic, variant):
        raise bench.Failed("ss sweep: 3 of 124 runs printed in order")
    monkeypatch.setattr(bench.Runner, "sweep_figures", fails)
    assert bench.main(["sweep", "daxlate_lsh_1"], environ) == 1
