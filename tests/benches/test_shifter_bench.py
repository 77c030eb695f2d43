"""The shifter benches' reading of signoff's corner and their printed figures.

The decks' own decisions are the sizing runner's, tested in tests/sizing. These
cases check what the bench adds: the nominal VDDL from signoff's parameters, the
header it keeps, the lines of a sweep with and without a working range, the lines of
the static and island_off benches, and the storage nodes that those two need, on
figures and netlists written by hand.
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


# Static and island_off lines

def test_static_lines():
    found = {"a0_supply_na": 0.22, "a0_q1_held": 0.0015, "a0_q2_held": 4e-6, "a0_settled_ms": 16.0,
             "a1_supply_na": 0.25, "a1_q1_held": 3e-6, "a1_q2_held": 0.001, "a1_settled_ms": 32.0,
             "supply_na": 0.25, "held_worst": 0.0015}
    lines = bench.static_lines(found)
    assert lines[:2] == ["held_worst = 0.0015", "supply_na = 0.25"]
    assert parsed(lines)["a1_settled_ms"] == "32"
    assert not [line for line in lines if "off" in line]


def test_island_off_lines():
    found = {"held_low_1ms_out_level": 3e-8, "held_low_1ms_supply_na": 0.16, "held_low_settled_out_level": 3e-8,
             "held_low_settled_supply_na": 0.17, "held_low_settled_ms": 16.0,
             "following_1ms_out_level": 0.34, "following_1ms_supply_na": 3823.0, "following_settled_out_level": 0.44,
             "following_settled_supply_na": 3848.0, "following_settled_ms": 64.0, "out_level": 0.44, "supply_na": 3848.0}
    lines = bench.island_off_lines(found)
    assert lines[:2] == ["out_level = 0.44", "supply_na = 3848"]
    printed = parsed(lines)
    assert printed["following_1ms_out_level"] == "0.34" and printed["held_low_settled_ms"] == "16"
    assert len(printed) == len(found)


EXTRACTED = """\
* CELL, extracted
.subckt CELL A X VDD VDDL VSS
X3 q1 A VSS VSS sg13_lv_nmos w=0.63u l=0.13u
X21 q2 an VSS VSS sg13_lv_nmos w=0.63u l=0.13u
Cw34 VSS q1 1.1e-15
.ends
"""


@pytest.mark.parametrize("text, named", [
    (EXTRACTED, True),
    (EXTRACTED.upper().replace(".SUBCKT", ".subckt"), True),
    (EXTRACTED.replace("X21 q2", "X21 n_7"), False),
    (EXTRACTED.replace("X21 q2", "X21 n_7").replace("* CELL, extracted", "* q2 was renamed"), False),
    (EXTRACTED.replace("q1", "q10"), False),
])
def test_storage_nodes_named(text, named):
    assert bench.names_storage_nodes(text) is named


# Command line

@pytest.mark.parametrize("argv", [[], ["sweep"], ["settle", "daxlate_lsh_1"], ["island", "daxlate_lsh_1"],
                                  ["sweep", "nokit_cell"], ["island_off", "daxlate_lsh_1", "tt"]])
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


# Static and island_off through main()

@pytest.fixture
def netlist(environ, tmp_path):
    def write(text):
        path = tmp_path / "cells.spice"
        path.write_text(text.replace("CELL", "daxlate_lsh_1"))
        environ["SIGNOFF_NETLIST"] = str(path)
    return write


def test_island_off_printed_by_main(environ, netlist, monkeypatch, capsys):
    netlist(EXTRACTED)
    found = {"following_settled_out_level": 0.44, "out_level": 0.44, "supply_na": 3848.0}
    monkeypatch.setattr(bench.Runner, "island_off_figures", lambda self, corner, schematic, variant: found)
    assert bench.main(["island_off", "daxlate_lsh_1"], environ) == 0
    lines = parsed(capsys.readouterr().out.splitlines())
    assert lines == {"nominal_vddl": "0.400", "out_level": "0.44", "supply_na": "3848", "following_settled_out_level": "0.44"}


@pytest.mark.parametrize("kind", ["static", "island_off"])
def test_settling_benches_need_storage_nodes(environ, netlist, monkeypatch, capsys, kind):
    """Without Q1 and Q2 the static and island_off benches fail before any run."""
    netlist(EXTRACTED.replace("q2", "n_7"))
    for name in ("static_figures", "island_off_figures"):
        monkeypatch.setattr(bench.Runner, name, lambda *args: pytest.fail("no run may start"))
    assert bench.main([kind, "daxlate_lsh_1"], environ) == 1
    assert "no nets Q1 and Q2" in capsys.readouterr().err


def test_sweep_runs_without_storage_nodes(environ, netlist, monkeypatch):
    """A faulted layout's extraction renames the inner nets, and the sweep reads X alone."""
    netlist(EXTRACTED.replace("q2", "n_7"))
    seen = []

    def sweep(self, corner, schematic, variant):
        seen.append(self.inner)
        return figures(0.392)
    monkeypatch.setattr(bench.Runner, "sweep_figures", sweep)
    assert bench.main(["sweep", "daxlate_lsh_1"], environ) == 0
    assert seen == [False]


def test_island_off_failure_fails_main(environ, netlist, monkeypatch):
    netlist(EXTRACTED)

    def fails(self, corner, schematic, variant):
        raise bench.Failed("ss island_off case 1: q1 still moves 9 mV over the doubling to 1024 ms")
    monkeypatch.setattr(bench.Runner, "island_off_figures", fails)
    assert bench.main(["island_off", "daxlate_lsh_1"], environ) == 1
