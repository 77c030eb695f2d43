"""The sweep's search for the lowest working VDDL, on waveforms written by hand.

simulate() is replaced by a function that writes, for each run that the sweep deck
would make, the wrdata file of a made-up cell and the log line that names it. Each
made-up cell gives the delay of every edge from its nominal VDDL, its DC start and
the edge's place in the run.
"""

import argparse

import pytest

import waves
from conftest import load_runner

VDD = 1.20
NOMINAL = 0.40


@pytest.fixture
def runner(tmp_path):
    runner = load_runner("daxlate_lsh_1")
    runner.build = tmp_path
    runner.nominal = {"tt": NOMINAL}
    runner.inner = False
    return runner


@pytest.fixture
def cell(runner, monkeypatch, tmp_path):
    """Installs a made-up cell, delay(nominal, start_high, index, count) in ns or None,
    and returns the list of (folder name, first nominal, edges) of every deck run."""
    asked = []

    def install(delay):
        def simulate(corner, deck, folder_name, schematic, variant, steps=None):
            assert deck == "sweep"
            folder = tmp_path / corner / folder_name
            folder.mkdir(parents=True, exist_ok=True)
            asked.append((folder_name, round(steps["first"], 3), steps["edges"], steps["precise"]))
            lines = []
            for step in range(steps["steps"]):
                nominal = round(steps["first"] - steps["step_size"] * step, 3)
                for start in range(steps["starts"]):
                    count = steps["edges"]
                    delays = [delay(nominal, start == 1, index, count) for index in range(count)]
                    (folder / f"step_{step}_{start}.txt").write_text(waves.text(VDD, start == 1, delays))
                    lines.append(f"run {step} {nominal:.3f} {start}")
            return "\n".join(lines) + "\n", folder
        monkeypatch.setattr(runner, "simulate", simulate)
        return asked
    return install


def works_down_to(bottom, delay=100.0):
    return lambda nominal, start_high, index, count: delay if nominal > bottom - 1e-9 else None


def steady_runs(asked):
    return [first for name, first, edges, precise in asked if edges > 2 and not precise]


# Search

def test_range_down_to_a_fine_step(runner, cell):
    cell(works_down_to(0.254))
    figures = runner.sweep_figures("tt", "", "schematic")
    assert figures["vddl_min_first_edges"] == pytest.approx(0.26)
    assert figures["vddl_min_coarse"] == pytest.approx(0.26)
    assert figures["vddl_min"] == pytest.approx(0.254)
    assert figures["converts_at_nominal"] == 1
    assert list(figures["steady"]) == [0.26, 0.258, 0.256, 0.254]
    assert figures["rise_delay_ns"] == pytest.approx(100.0, abs=1e-3)


def test_sweep_starts_at_vdd(runner, cell):
    asked = cell(works_down_to(0.254))
    runner.sweep_figures("tt", "", "schematic")
    assert asked[0] == ("sweep", VDD, 2, 0)


def test_first_edge_from_dc_fails_while_steady_state_converts(runner, cell):
    """Below 0.335 V the first falling edge after A has been high at DC comes too late,
    and every edge from the DC point with A low converts."""
    def delay(nominal, start_high, index, count):
        if start_high and index == 0 and nominal < 0.335:
            return 499.5
        return 100.0 if nominal > 0.20 - 1e-9 else None
    cell(delay)
    figures = runner.sweep_figures("tt", "", "schematic")
    assert figures["vddl_min_first_edges"] == pytest.approx(0.34)
    assert figures["vddl_min"] == pytest.approx(0.336)
    assert figures["steady"][0.336][0]
    assert 0.334 not in figures["steady"]


def test_steady_state_fails_while_first_edges_convert(runner, cell):
    """Below 0.335 V the falling delay grows from period to period past the half period,
    while the first two edges from either DC point convert. The long run fails at the
    first-edge bottom, and the sweep steps up until it converts."""
    def delay(nominal, start_high, index, count):
        if nominal < 0.20 - 1e-9:
            return None
        rising = (index % 2 == 0) != start_high
        if rising or nominal > 0.335:
            return 100.0
        grown = 300.0 + 60.0 * (index // 2)
        return grown if grown < 499.0 else None
    asked = cell(delay)
    figures = runner.sweep_figures("tt", "", "schematic")
    assert figures["vddl_min_first_edges"] == pytest.approx(0.20)
    assert figures["vddl_min_coarse"] == pytest.approx(0.34)
    assert figures["vddl_min"] == pytest.approx(0.336)
    assert steady_runs(asked) == [0.20, 0.22, 0.24, 0.26, 0.28, 0.30, 0.32, 0.34, 0.338, 0.336, 0.334]
    assert [good for good, _ in figures["steady"].values()] == [True, True, True] + [False] * 8


def test_delay_still_growing_at_the_end_fails(runner, cell):
    """Below 0.30 V every edge converts but the rising delay still grows by 2 ns a period
    at the end of the long run."""
    def delay(nominal, start_high, index, count):
        if nominal < 0.20 - 1e-9:
            return None
        if nominal < 0.30 - 1e-9 and count > 2 and index % 2 == 0:
            return 300.0 + 2.0 * index
        return 100.0
    cell(delay)
    figures = runner.sweep_figures("tt", "", "schematic")
    assert figures["vddl_min_coarse"] == pytest.approx(0.30)
    assert figures["vddl_min"] == pytest.approx(0.30)
    run = figures["steady"][0.28][1]
    assert run.converts and not run.settled
    assert run.growth_ns(True) == pytest.approx(8.0, abs=1e-3)


def test_refinement_stops_above_the_failing_coarse_step(runner, cell):
    """The steady state fails below 0.241 V while the first edges convert to 0.10 V. All
    nine 2 mV steps below 0.26 V convert, and the refinement ends at 0.242 V without
    running the coarse step at 0.24 V again."""
    def delay(nominal, start_high, index, count):
        if count > 2 and nominal < 0.241 and index > 4:
            return None
        return 100.0
    asked = cell(delay)
    figures = runner.sweep_figures("tt", "", "schematic")
    assert figures["vddl_min_coarse"] == pytest.approx(0.26)
    assert figures["vddl_min"] == pytest.approx(0.242)
    assert [first for name, first, edges, precise in asked if name.startswith("fine_")][-1] == pytest.approx(0.242)


def test_fine_step_that_fails_ends_the_range(runner, cell):
    """A fine step whose first edges fail ends the range though a lower one converts."""
    def delay(nominal, start_high, index, count):
        if abs(nominal - 0.256) < 1e-6 or nominal < 0.25 - 1e-9:
            return None
        return 100.0
    cell(delay)
    figures = runner.sweep_figures("tt", "", "schematic")
    assert figures["vddl_min"] == pytest.approx(0.258)


def test_no_working_step(runner, cell):
    cell(works_down_to(2.0))
    figures = runner.sweep_figures("tt", "", "schematic")
    assert figures["vddl_min"] is None and figures["vddl_min_first_edges"] is None
    assert figures["converts_at_nominal"] == 0
    assert "rise_delay_ns" not in figures


def test_failure_above_working_steps_counted(runner, cell):
    def delay(nominal, start_high, index, count):
        return None if abs(nominal - 1.0) < 1e-6 or nominal < 0.26 - 1e-9 else 100.0
    cell(delay)
    figures = runner.sweep_figures("tt", "", "schematic")
    assert figures["vddl_min"] == pytest.approx(1.02 - 0.018)
    assert figures["vddl_first_failure"] == pytest.approx(1.00)
    assert figures["steps_working_below_failure"] == round((0.98 - 0.26) / 0.02) + 1
    assert figures["converts_at_nominal"] == 1


def test_steady_state_never_converts(runner, cell):
    """The long run fails at every step up to VDD, so no range remains."""
    def delay(nominal, start_high, index, count):
        return 100.0 if count == 2 or index < 5 else None
    asked = cell(delay)
    figures = runner.sweep_figures("tt", "", "schematic")
    assert figures["vddl_min"] is None
    assert list(figures["steady"])[0] == VDD and len(figures["steady"]) == round((VDD - 0.10) / 0.02) + 1
    assert figures["converts_at_nominal"] == 0


@pytest.mark.parametrize("above", [0, 1])
def test_conversion_read_at_the_nominal(runner, cell, above):
    lowest = NOMINAL + 0.02 * above
    cell(works_down_to(lowest))
    figures = runner.sweep_figures("tt", "", "schematic")
    assert figures["converts_at_nominal"] == 1 - above


# Delays at the nominal VDDL

def test_settled_and_first_delays(runner, cell):
    """Settled delays come from the last period of the long run at the nominal VDDL, and
    the first ones from each DC point."""
    def delay(nominal, start_high, index, count):
        if nominal < 0.30 - 1e-9:
            return None
        rising = (index % 2 == 0) != start_high
        if index == 0:
            return 50.0 if rising else 70.0
        return 110.0 + index / 100 if rising else 220.0
    cell(delay)
    figures = runner.sweep_figures("tt", "", "schematic")
    assert figures["first_rise_delay_ns"] == pytest.approx(50.0, abs=1e-3)
    assert figures["first_fall_delay_ns"] == pytest.approx(70.0, abs=1e-3)
    assert figures["rise_delay_ns"] == pytest.approx(110.26, abs=1e-3)
    assert figures["fall_delay_ns"] == pytest.approx(220.0, abs=1e-3)


def test_delays_from_precise_runs_at_the_nominal(runner, cell):
    """The delays come from one precise run of 14 periods from each DC point at the nominal
    VDDL, and a late edge there clears converts_at_nominal though the sweep's step passed."""
    def delay(nominal, start_high, index, count):
        if nominal < 0.30 - 1e-9:
            return None
        return 499.5 if count > 2 and start_high and index == 27 and abs(nominal - NOMINAL) < 1e-6 else 100.0
    asked = cell(delay)
    figures = runner.sweep_figures("tt", "", "schematic")
    assert [entry for entry in asked if entry[3]] == [("delays", NOMINAL, 28, 1)]
    assert figures["vddl_min"] == pytest.approx(0.30)
    assert figures["converts_at_nominal"] == 0
    assert "rise_delay_ns" not in figures


# Missing or garbled runs

def lose_a_line(log, folder):
    return "\n".join(log.splitlines()[:-1]) + "\n"


def shift_a_step(log, folder):
    return log.replace("run 1 1.180", "run 1 1.170")


def lose_a_file(log, folder):
    (folder / "step_0_1.txt").unlink()
    return log


def garble_a_file(log, folder):
    path = folder / "step_0_0.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    return log


@pytest.mark.parametrize("damage, message", [
    (lose_a_line, "runs printed in order"),
    (shift_a_step, "step 1 ran at 1.17"),
    (lose_a_file, "cannot read"),
    (garble_a_file, "cannot read the line"),
])
def test_damaged_run_fails(runner, cell, monkeypatch, damage, message):
    cell(works_down_to(0.30))
    simulate = runner.simulate

    def damaged(*args, **kwargs):
        log, folder = simulate(*args, **kwargs)
        return damage(log, folder), folder
    monkeypatch.setattr(runner, "simulate", damaged)
    with pytest.raises(runner.Failed, match=message):
        runner.sweep_figures("tt", "", "schematic")


# Inner nodes

@pytest.mark.parametrize("lower_node", [1, 2])
@pytest.mark.parametrize("lower_start", [0, 1])
def test_least_inner_level_at_the_nominal(runner, cell, monkeypatch, lower_node, lower_start):
    """With inner nodes the runs write Q1 and Q2 beside X. The least of either node in
    either run at the nominal VDDL is kept, and the sweep's other runs do not count."""
    cell(works_down_to(0.30))
    runner.inner = True
    simulate = runner.simulate

    def with_inner(*args, **kwargs):
        log, folder = simulate(*args, **kwargs)
        for path in folder.glob("step_*.txt"):
            levels = [-0.05, -0.05]
            if args[2] != "delays":
                levels = [-0.3, -0.3]
            elif path.name.endswith(f"_{lower_start}.txt"):
                levels[lower_node - 1] = -0.2
            path.write_text("".join(f"{line} {levels[0]} {levels[1]}\n" for line in path.read_text().splitlines()))
        return log, folder
    monkeypatch.setattr(runner, "simulate", with_inner)
    figures = runner.sweep_figures("tt", "", "schematic")
    assert figures["q_least_at_nominal_v"] == pytest.approx(-0.2)


# Each corner's own nominal VDDL

@pytest.mark.parametrize("shifter", ["daxlate_lshc_1", "daxlate_lsh_1"])
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("above", [0, 1])
def test_conversion_at_each_corners_nominal(shifter, corner, above, monkeypatch, tmp_path):
    own = load_runner(shifter)
    own.build = tmp_path
    own.inner = False
    vdd = {"tt": 1.20, "ss": 1.32}[corner]
    lowest = own.nominal[corner] + 0.02 * above

    def simulate(corner_name, deck, folder_name, schematic, variant, steps=None):
        folder = tmp_path / folder_name
        folder.mkdir(exist_ok=True)
        lines = []
        for step in range(steps["steps"]):
            nominal = round(steps["first"] - steps["step_size"] * step, 3)
            for start in range(steps["starts"]):
                delays = [100.0 if nominal > lowest - 1e-9 else None] * steps["edges"]
                (folder / f"step_{step}_{start}.txt").write_text(waves.text(vdd, start == 1, delays))
                lines.append(f"run {step} {nominal:.3f} {start}")
        return "\n".join(lines) + "\n", folder
    monkeypatch.setattr(own, "simulate", simulate)

    figures = own.sweep_figures(corner, "", "schematic")
    assert figures["vddl_min"] == pytest.approx(lowest)
    assert figures["converts_at_nominal"] == 1 - above


def test_steps_written_for_ngspice(runner, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    init = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("* start-up\n")
    monkeypatch.setattr("subprocess.run", lambda *args, **kwargs: argparse.Namespace(returncode=0, stdout="", stderr=""))
    steps = {"first": 0.4, "step_size": 0.002, "steps": 1, "edges": 28, "starts": 1, "largest": 2e-9}
    _, folder = runner.simulate("tt", "sweep", "steady_0.400", "* cell\n", "schematic", steps)
    written = (folder / "steps.inc").read_text().splitlines()
    assert written == [".csparam first = 0.4", ".csparam step_size = 0.002", ".csparam steps = 1",
                       ".csparam edges = 28", ".csparam starts = 1", ".csparam largest = 2e-09"]
    deck = (folder / "sweep.cir").read_text()
    assert f"xcell a x vdd vddl vss {runner.cell}\n" in deck


# Printed figures

@pytest.mark.parametrize("bottom, code", [(0.30, 0), (0.42, 1)])
def test_runner_prints_figures(runner, cell, monkeypatch, capsys, bottom, code):
    cell(works_down_to(bottom))
    monkeypatch.setattr(runner, "static_figures", lambda corner, schematic, variant: {"held_worst": 0.01})
    monkeypatch.setattr("sys.argv", ["run.py", "--corner", "tt"])
    assert runner.main() == code
    printed = capsys.readouterr().out.splitlines()
    assert f"tt.vddl_min = {bottom:.4g}" in printed
    assert f"tt.steady_1_vddl = {bottom:.3f}" in printed
    assert "tt.steady_1_converts = 1" in printed
    assert "tt.held_worst = 0.01" in printed


# Command-line errors

@pytest.mark.parametrize("argument", ["XMQ9=2x0.63", "xmn1=2x0.63"])
def test_unknown_device_fails(runner, monkeypatch, capsys, argument):
    def simulate(*args, **kwargs):
        raise AssertionError("no deck may run for a device that the schematic lacks")
    monkeypatch.setattr(runner, "simulate", simulate)
    monkeypatch.setattr("sys.argv", ["run.py", "--corner", "tt", "--device", argument])
    assert runner.main() == 1
    printed = capsys.readouterr().out.splitlines()
    assert printed == [f"error = no device {argument.split('=')[0]} with w, l and ng in the schematic"]
