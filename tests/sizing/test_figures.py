"""The sizing runner's decisions on ngspice logs written by hand.

simulate() is replaced by a function that hands back a fixed log, so these cases
check how sweep(), last_working(), static(), corner_figures() and delays() read and
judge the figures, without running ngspice. The cases of device_size() check which
sizes the command line lets through.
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


def levels(vdd, works=True):
    """X at the five read points. A failing step misses the second rise."""
    return [0.0, vdd, 0.0, vdd if works else 0.0, 0.0]


def step_line(nominal, xs, q1_min=-0.25, q2_min=-0.002, crossings=4):
    return "step " + " ".join(f"{value:.6g}" for value in (nominal, *xs, q1_min, q2_min, crossings))


def state_line(state, vdd, q1_held, q2_held, from_vdd, from_vddl, out=None):
    q1 = vdd * q1_held if state else vdd * (1 - q1_held)
    q2 = vdd * (1 - q2_held) if state else vdd * q2_held
    out = vdd * state if out is None else out
    values = (out, q1, vdd - q1, q2, vdd - q2, from_vdd, from_vddl)
    return f"state {state} " + " ".join(f"{value:.6g}" for value in values)


def sweep_log(vdd, lowest):
    """A sweep log for whatever steps are asked, working down to lowest."""
    def write(steps):
        first, size, count = steps
        nominals = [first - size * step for step in range(count)]
        return log(*(step_line(nominal, levels(vdd, nominal > lowest - 1e-9)) for nominal in nominals))
    return write


# Pass or fail of one step

@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("window", range(5))
@pytest.mark.parametrize("inside", [True, False])
def test_threshold(runner, feed, corner, window, inside):
    vdd = VDD[corner]
    high = window % 2 == 1
    threshold = (0.9 if high else 0.1) * vdd
    inward = 1 if high else -1
    xs = levels(vdd)
    xs[window] = threshold + (inward if inside else -inward) * HAIR
    feed({"sweep": log(step_line(0.60, xs))})

    steps = runner.sweep(corner, "sweep", "", "schematic", 0.60, 0.02, 1)
    assert steps[0.6][0] is inside


@pytest.mark.parametrize("count", ["4.5", "3.9"])
def test_crossing_count_not_whole(runner, feed, count):
    vdd = VDD["tt"]
    fields = step_line(0.80, levels(vdd)).split()
    fields[9] = count
    feed({"sweep": log(" ".join(fields))})
    with pytest.raises(runner.Failed, match="is not a count"):
        runner.sweep("tt", "sweep", "", "schematic", 0.80, 0.02, 1)


def test_netlists_of_one_name_run_apart(runner):
    first = runner.netlist_variant("a/daxlate.spice", ".subckt x\n")
    second = runner.netlist_variant("b/daxlate.spice", ".subckt y\n")
    assert first != second
    assert first == runner.netlist_variant("c/daxlate.spice", ".subckt x\n")


def test_step_without_crossing_count(runner, feed):
    vdd = VDD["tt"]
    line = step_line(0.80, levels(vdd)).rsplit(" ", 1)[0]
    feed({"sweep": log(line)})
    with pytest.raises(runner.Failed):
        runner.sweep("tt", "sweep", "", "schematic", 0.80, 0.02, 1)


# A glitch on X fails the step even when every level is met in time.

@pytest.mark.parametrize("crossings, works", [(4, True), (6, False), (5, False), (3, False), (8, False)])
def test_glitch_fails_step(runner, feed, crossings, works):
    feed({"sweep": log(step_line(0.60, levels(VDD["tt"]), crossings=crossings))})
    steps = runner.sweep("tt", "sweep", "", "schematic", 0.60, 0.02, 1)
    assert steps[0.6][0] is works


# Lowest working step

@pytest.mark.parametrize("pattern, above, expected", [
    ("FPP", None, None),
    ("FPP", 0.42, 0.42),
    ("PPF", None, 0.78),
    ("PPFP", None, 0.78),
    ("PPFPP", None, 0.78),
    ("PPP", None, 0.76),
])
def test_last_working(runner, feed, pattern, above, expected):
    vdd = VDD["tt"]
    lines = [step_line(0.80 - 0.02 * step, levels(vdd, mark == "P")) for step, mark in enumerate(pattern)]
    feed({"sweep": log(*lines)})

    steps = runner.sweep("tt", "sweep", "", "schematic", 0.80, 0.02, len(pattern))
    assert [good for good, _ in steps.values()] == [mark == "P" for mark in pattern]
    assert runner.last_working(steps, above) == expected


def test_fine_sweep_below_coarse_step(runner, feed):
    vdd = VDD["ss"]
    feed({"sweep": sweep_log(vdd, 0.25), "sweep_fine": sweep_log(vdd, 0.25),
          "static": log(state_line(0, vdd, 1e-6, 2e-6, 1e-10, 1e-11), state_line(1, vdd, 3e-6, 4e-6, 1e-10, 1e-11))})

    figures = runner.corner_figures("ss", "", "schematic")
    assert figures["vddl_min"] == pytest.approx(0.26)
    assert figures["vddl_min_fine"] == pytest.approx(0.25)
    assert figures["converts_at_nominal"] == 1


# Worst of the two states

def corner_with_states(runner, feed, vdd, states):
    feed({"sweep": sweep_log(vdd, 0.25), "sweep_fine": sweep_log(vdd, 0.25),
          "static": log(*(state_line(state, vdd, *states[state]) for state in (0, 1)))})
    return runner.corner_figures("tt", "", "schematic")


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

def test_fewer_steps_than_asked(runner, feed):
    vdd = VDD["tt"]
    feed({"sweep": log(step_line(0.80, levels(vdd)), step_line(0.78, levels(vdd)))})
    with pytest.raises(runner.Failed):
        runner.sweep("tt", "sweep", "", "schematic", 0.80, 0.02, 3)


@pytest.mark.parametrize("field", [3, 9])
@pytest.mark.parametrize("garble", [
    "1.2x",
    "1.2.3",
    "1.2E-",
    "$&crossings",
])
def test_garbled_step(runner, feed, field, garble):
    vdd = VDD["tt"]
    fields = step_line(0.80, levels(vdd)).split()
    fields[field] = garble
    feed({"sweep": log(step_line(0.82, levels(vdd)), " ".join(fields))})
    with pytest.raises(runner.Failed):
        runner.sweep("tt", "sweep", "", "schematic", 0.82, 0.02, 2)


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


# Sweep start

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sweep_starts_at_vdd(runner, feed, corner):
    vdd = VDD[corner]
    asked = []

    def sweep_from_vdd(steps):
        asked.append(steps)
        return sweep_log(vdd, 0.25)(steps)

    feed({"sweep": sweep_from_vdd, "sweep_fine": sweep_log(vdd, 0.25),
          "static": log(state_line(0, vdd, 1e-6, 2e-6, 1e-10, 1e-11), state_line(1, vdd, 3e-6, 4e-6, 1e-10, 1e-11))})
    runner.corner_figures(corner, "", "schematic")

    first, size, count = asked[0]
    assert first == pytest.approx(vdd)
    assert first - size * (count - 1) == pytest.approx(0.10)


def test_failure_above_working_steps_counted(runner, feed):
    vdd = VDD["tt"]

    def fails_at_one_volt(steps):
        first, size, count = steps
        nominals = [first - size * step for step in range(count)]
        return log(*(step_line(nominal, levels(vdd, abs(nominal - 1.0) > 1e-6 and nominal > 0.25 - 1e-9))
                     for nominal in nominals))

    feed({"sweep": fails_at_one_volt, "sweep_fine": sweep_log(vdd, 0.25),
          "static": log(state_line(0, vdd, 1e-6, 2e-6, 1e-10, 1e-11), state_line(1, vdd, 3e-6, 4e-6, 1e-10, 1e-11))})
    figures = runner.corner_figures("tt", "", "schematic")

    assert figures["vddl_min"] == pytest.approx(1.02)
    assert figures["vddl_first_failure"] == pytest.approx(1.00)
    assert figures["steps_working_below_failure"] == round((0.98 - 0.26) / 0.02) + 1
    assert figures["converts_at_nominal"] == 1


# Delay lines

def delay_line(rise, fall):
    return f"delay {rise:.6g} {fall:.6g}"


def test_delays_read(runner, feed):
    feed({"delay": log("rise_delay = 2.1e-09 targ= 1.5e-06 trig= 1.5e-06", delay_line(2.1e-9, 1.45e-8))})
    figures = runner.delays("ss", "", "schematic")
    assert figures["rise_delay_ns"] == pytest.approx(2.1)
    assert figures["fall_delay_ns"] == pytest.approx(14.5)


@pytest.mark.parametrize("lines", [
    (),
    ("rise_delay = 2.1e-09 targ= 1.5e-06 trig= 1.5e-06",),
    ("delay 2.1e-09",),
    ("delay 2.1e-09 $&fall_delay",),
    ("delay 2.1e-09 1.4.5e-08",),
    (delay_line(2.1e-9, 1.45e-8), delay_line(2.1e-9, 1.45e-8)),
    (delay_line(2.1e-9, -1.45e-8),),
])
def test_delay_line_missing_or_garbled(runner, feed, lines):
    feed({"delay": log(*lines)})
    with pytest.raises(runner.Failed):
        runner.delays("tt", "", "schematic")


def test_sweep_printed_when_delay_fails(runner, feed, monkeypatch, capsys):
    vdd = VDD["tt"]
    feed({"sweep": sweep_log(vdd, 0.25), "sweep_fine": sweep_log(vdd, 0.25),
          "static": log(state_line(0, vdd, 1e-6, 2e-6, 1e-10, 1e-11), state_line(1, vdd, 3e-6, 4e-6, 1e-10, 1e-11)),
          "delay": log("Error: measure rise_delay failed!")})
    monkeypatch.setattr("sys.argv", ["run.py", "--corner", "tt"])

    assert runner.main() == 1
    printed = capsys.readouterr().out
    assert "tt.vddl_min = 0.26" in printed
    assert "tt.error = tt delay: 0 delay lines printed" in printed
    assert "rise_delay_ns" not in printed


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


# Each corner's own nominal VDDL

@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("above", [0, 1])
def test_conversion_read_at_the_corner_nominal(runner, feed, corner, above):
    vdd = VDD[corner]
    lowest = runner.nominal[corner] + 0.02 * above
    feed({"sweep": sweep_log(vdd, lowest), "sweep_fine": sweep_log(vdd, lowest),
          "static": log(state_line(0, vdd, 1e-6, 2e-6, 1e-10, 1e-11), state_line(1, vdd, 3e-6, 4e-6, 1e-10, 1e-11))})

    figures = runner.corner_figures(corner, "", "schematic")
    assert figures["vddl_min"] == pytest.approx(lowest)
    assert figures["converts_at_nominal"] == 1 - above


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
