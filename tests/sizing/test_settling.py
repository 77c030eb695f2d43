"""The settling rule and the figures of the static and island_off decks, on runs written by hand.

The rule's cases call settling.judge() on sampled columns. The figures' cases
replace the runner's simulate() by settled_waves.install(), which writes each
case's wrdata file and echoes its line as the decks do, so they check how the
runner reads, settles and judges both decks without running ngspice.
"""

import math

import pytest

import settled_waves
from settled_waves import VDD, constant, ramp, step

settling = settled_waves.settling
HAIR = 1e-5
MOVE = settling.MOVE


def columns(**levels):
    """Island-off columns at rest: X low, Q1 high, Q2 low, 0.1 nA, with any replaced."""
    found = {"x": constant(0.0), "q1": constant(VDD["tt"]), "q2": constant(0.0),
             "from_vdd": constant(1e-10), "from_vddl": constant(0.0)}
    return found | {name: constant(value) if isinstance(value, float) else value for name, value in levels.items()}


def judged(node_columns, vdd=VDD["tt"], end=None):
    """settling.judge() on the static deck's sampling of the columns."""
    rows = [[float(word) for word in line.split()]
            for line in settled_waves.text("static", node_columns, end).splitlines()]
    times = [row[0] for row in rows]
    found = {name: [row[index + 1] for row in rows] for index, name in enumerate(settled_waves.COLUMNS["static"])}
    return settling.judge(times, found, vdd, settled_waves.ORIGIN["static"], ("x", "q1", "q2"))


# The rule

def test_resting_state_settles_at_16_ms():
    """The first doubling that can settle a state ends at 16 ms, the first sample after 10 ms."""
    run = judged(columns())
    assert run.settled_s == pytest.approx(16e-3)
    assert [now for now, _, _ in run.moves] == pytest.approx([2e-3, 4e-3, 8e-3, 16e-3])


@pytest.mark.parametrize("node", ["x", "q1", "q2"])
@pytest.mark.parametrize("inside", [True, False])
def test_move_just_inside_or_past_the_limit(node, inside):
    """A node moves just under or just over 0.5% of VDD over the doubling from 8 to 16 ms,
    and rests after."""
    vdd = VDD["tt"]
    start = {"x": 0.0, "q1": vdd, "q2": 0.0}[node]
    moved = MOVE * vdd * (1 - 1e-3 if inside else 1 + 1e-3)
    end_level = start + moved if start == 0.0 else start - moved
    run = judged(columns(**{node: step(start, end_level, 16e-3)}))
    assert run.settled_s == pytest.approx(16e-3 if inside else 32e-3)
    assert run.settled[node] == pytest.approx(end_level, abs=1e-9)
    assert run.moves[3][1] == pytest.approx(moved, rel=1e-6) and run.moves[3][2] == node


def test_rest_before_10_ms_does_not_settle():
    """Q1 rests from 1 to 8 ms and then falls 0.1 V at 9 ms, inside the doubling to 16 ms."""
    vdd = VDD["tt"]

    def q1(after):
        return vdd if after < 9e-3 else vdd - 0.1
    run = judged(columns(q1=q1))
    assert run.moves[1][1] == pytest.approx(0.0, abs=1e-12) and run.moves[2][1] == pytest.approx(0.0, abs=1e-12)
    assert run.settled_s == pytest.approx(32e-3)
    assert run.settled["q1"] == pytest.approx(vdd - 0.1)


def test_bump_inside_a_doubling_counts():
    """X leaves its rail and comes back between the samples at 8 and 16 ms."""
    def x(after):
        return 0.05 if 11e-3 < after < 13e-3 else 0.0
    run = judged(columns(x=x))
    assert run.settled_s == pytest.approx(32e-3)


def test_current_alone_may_move():
    """The currents are figures, not nodes, and do not hold back the settling."""
    run = judged(columns(from_vdd=lambda after: 1e-9 * after))
    assert run.settled_s == pytest.approx(16e-3)


def doubling_drift(share_of_move, last_share=None):
    """Q2 rises by a fixed share of the limit over every doubling from 1 ms, and by
    last_share over the doubling to 1.024 s where it is given."""
    vdd = VDD["tt"]

    def q2(after):
        doublings = math.log2(max(after, 1e-3) / 1e-3)
        if last_share is not None and doublings > 9:
            return MOVE * vdd * (share_of_move * 9 + last_share * (doublings - 9))
        return MOVE * vdd * share_of_move * doublings
    return q2


def test_node_still_moving_at_one_second_fails():
    with pytest.raises(settling.Failed, match=r"q2 still moves .* to 1024 ms"):
        judged(columns(q2=doubling_drift(1 + 1e-3)))


def test_node_settling_in_the_last_doubling():
    run = judged(columns(q2=doubling_drift(2.0, last_share=1 - 1e-3)))
    assert run.settled_s == pytest.approx(1.024)


def test_node_just_past_in_the_last_doubling_fails():
    with pytest.raises(settling.Failed, match="still moves"):
        judged(columns(q2=doubling_drift(2.0, last_share=1 + 1e-3)))


def test_run_ending_early_fails():
    with pytest.raises(settling.Failed, match="before the last sample"):
        judged(columns(), end=settled_waves.ORIGIN["static"] + 0.9)


def test_breakpoints_hold_the_step():
    origin = settled_waves.ORIGIN["island_off"]
    times = settling.breakpoints(origin)
    after = [time - origin for time in times]
    assert all(any(abs(time - sample) < 1e-12 for time in after) for sample in settling.SAMPLES)
    assert after[0] == pytest.approx(1e-6) and after[-1] == pytest.approx(1.024)
    assert all(later / earlier <= 10 ** (1 / 20) + 1e-9 for earlier, later in zip(after, after[1:]))


# Island off

def from_rail(x, level):
    """X at a rail until VDDL begins to ramp, as A leaves it in each case."""
    return lambda after: level if after < -settled_waves.shifter_sizing.RAMP / 2 else x(after)


@pytest.fixture
def island(runner, monkeypatch, tmp_path):
    """Installs the two cases' columns, each {name: level or function}, and returns
    the runner's island_off figures at a corner. Before the ramp X is low in the
    held-low case and high in the following one, unless before_ramp is set."""
    def run(held_low, following, corner="tt", before_ramp=False, **options):
        cases = {"0": columns(**held_low), "1": columns(**following)}
        if not before_ramp:
            cases["0"]["x"] = from_rail(cases["0"]["x"], 0.0)
            cases["1"]["x"] = from_rail(cases["1"]["x"], VDD[corner])
        settled_waves.install(runner, monkeypatch, tmp_path, "island_off", cases, **options)
        return runner.island_off_figures(corner, "", "schematic")
    return run


@pytest.mark.parametrize("case", ["held_low", "following"])
@pytest.mark.parametrize("inside", [True, False])
def test_state_before_the_ramp(island, case, inside):
    """X stands a hair inside or outside 10% of VDD from the rail that A set, as VDDL
    begins to ramp, and goes to the low rail by 1 ms after."""
    vdd = VDD["tt"]
    distance = 0.1 * vdd + (-HAIR if inside else HAIR)
    before = distance if case == "held_low" else vdd - distance

    x = from_rail(constant(0.0), before)
    held_low = {"x": x if case == "held_low" else constant(0.0)}
    following = {"x": x if case == "following" else from_rail(constant(0.0), vdd)}
    if inside:
        assert island(held_low, following, before_ramp=True)["out_level"] == pytest.approx(0.0)
    else:
        with pytest.raises(settling.Failed, match=f"X is at .* with A {'low' if case == 'held_low' else 'high'} as VDDL"):
            island(held_low, following, before_ramp=True)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("rail", ["low", "high"])
@pytest.mark.parametrize("when", ["1ms", "settled"])
@pytest.mark.parametrize("inside", [True, False])
def test_out_level_just_inside_or_past_10_percent(island, corner, rail, when, inside):
    """X of the following case stands a hair inside or outside 10% of VDD from a rail,
    1 ms after the ramp or once settled."""
    vdd = VDD[corner]
    distance = 0.1 * vdd + (-HAIR if inside else HAIR)
    level = distance if rail == "low" else vdd - distance
    resting = 0.0 if rail == "low" else vdd
    x = step(level, resting, 4e-3) if when == "1ms" else step(resting, level, 8e-3)
    figures = island({}, {"x": x}, corner)

    assert figures[f"following_{when}_out_level"] == pytest.approx(distance / vdd, abs=1e-9)
    assert figures["out_level"] == pytest.approx(distance / vdd, abs=1e-9)
    assert (figures["out_level"] < 0.1) is inside


@pytest.mark.parametrize("when", ["1ms", "settled"])
@pytest.mark.parametrize("inside", [True, False])
def test_held_low_flip(island, when, inside):
    """X of the held-low case stands a hair below or above VDD/2, 1 ms after the ramp
    or once settled. Above it the latch has flipped, which the nearer rail alone
    would pass."""
    vdd = VDD["tt"]
    level = vdd / 2 + (-HAIR if inside else HAIR)
    x = step(level, 0.0, 4e-3) if when == "1ms" else step(0.0, level, 8e-3)
    if inside:
        assert island({"x": x}, {})[f"held_low_{when}_out_level"] == pytest.approx(level / vdd, abs=1e-9)
    else:
        with pytest.raises(settling.Failed, match="X has flipped .* with A held low"):
            island({"x": x}, {})


@pytest.mark.parametrize("worse", ["held_low", "following"])
def test_worse_case(island, worse):
    """Each case is the worse in one figure of each order: unequal levels and currents."""
    vdd = VDD["tt"]
    worse_distance, other_distance = 0.05 * vdd, 0.03 * vdd
    held_low = {"x": worse_distance if worse == "held_low" else other_distance,
                "from_vdd": 0.9e-9 if worse == "held_low" else 0.4e-9}
    following = {"x": vdd - (worse_distance if worse == "following" else other_distance),
                 "from_vdd": 0.9e-9 if worse == "following" else 0.4e-9}
    figures = island(held_low, following)

    other = "following" if worse == "held_low" else "held_low"
    assert figures[f"{worse}_settled_out_level"] == pytest.approx(0.05)
    assert figures[f"{other}_settled_out_level"] == pytest.approx(0.03)
    assert figures["out_level"] == pytest.approx(0.05)
    assert figures[f"{worse}_settled_supply_na"] == pytest.approx(0.9)
    assert figures[f"{other}_settled_supply_na"] == pytest.approx(0.4)
    assert figures["supply_na"] == pytest.approx(0.9)


@pytest.mark.parametrize("worse", ["1ms", "settled"])
def test_worse_time(island, worse):
    """X and the current of one case are worse at 1 ms or once settled."""
    vdd = VDD["tt"]
    first, last = (0.08, 0.02) if worse == "1ms" else (0.02, 0.08)
    x = step(first * vdd, last * vdd, 4e-3)
    current = step(first * 1e-8, last * 1e-8, 4e-3)
    figures = island({"x": x, "from_vdd": current}, {})

    assert figures["held_low_1ms_out_level"] == pytest.approx(first)
    assert figures["held_low_settled_out_level"] == pytest.approx(last)
    assert figures["out_level"] == pytest.approx(0.08)
    assert figures["held_low_1ms_supply_na"] == pytest.approx(first * 10)
    assert figures["supply_na"] == pytest.approx(0.8)


def test_settled_time_printed(island):
    """Q1 of the following case moves from 8 to 32 ms, over two doublings."""
    figures = island({}, {"q1": ramp(VDD["tt"], 0.6, 8e-3, 32e-3)})
    assert figures["held_low_settled_ms"] == pytest.approx(16)
    assert figures["following_settled_ms"] == pytest.approx(64)


def test_island_node_still_moving_fails(island):
    with pytest.raises(settling.Failed, match="island_off case 1: q2 still moves"):
        island({}, {"q2": doubling_drift(1.5)})


def lose_file(folder):
    (folder / "island_off_1.txt").unlink()


def garble_file(folder):
    path = folder / "island_off_0.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))


def cut_column(folder):
    path = folder / "island_off_1.txt"
    path.write_text("".join(line.rsplit(" ", 1)[0] + "\n" for line in path.read_text().splitlines()))


@pytest.mark.parametrize("damage, message", [
    (lose_file, "cannot read"),
    (garble_file, "cannot read the line"),
    (cut_column, "cannot read the line"),
])
def test_damaged_island_run_fails(runner, monkeypatch, tmp_path, damage, message):
    folder = settled_waves.install(runner, monkeypatch, tmp_path, "island_off", {"0": columns(), "1": columns()})
    simulate = runner.simulate

    def damaged(*args, **kwargs):
        log, found = simulate(*args, **kwargs)
        damage(folder)
        return log, found
    monkeypatch.setattr(runner, "simulate", damaged)
    with pytest.raises(runner.Failed, match=message):
        runner.island_off_figures("tt", "", "schematic")


@pytest.mark.parametrize("printed", [[], ["0"], ["1", "0"], ["0", "1", "1"]])
def test_island_cases_missing_or_out_of_order(runner, monkeypatch, tmp_path, printed):
    settled_waves.install(runner, monkeypatch, tmp_path, "island_off", {"0": columns(), "1": columns()}, printed=printed)
    with pytest.raises(runner.Failed, match="not printed in order"):
        runner.island_off_figures("tt", "", "schematic")


def test_island_run_ending_early_fails(runner, monkeypatch, tmp_path):
    settled_waves.install(runner, monkeypatch, tmp_path, "island_off", {"0": columns(), "1": columns()},
                          end=settled_waves.ORIGIN["island_off"] + 0.5)
    with pytest.raises(runner.Failed, match="before the last sample"):
        runner.island_off_figures("tt", "", "schematic")


# Static states

def state_columns(state, vdd, q1_held, q2_held, from_vdd, from_vddl, x=None):
    """A state at rest. Q1 is high while A is low, and Q2 the other way round."""
    q1 = vdd * q1_held if state else vdd * (1 - q1_held)
    q2 = vdd * (1 - q2_held) if state else vdd * q2_held
    out = vdd * state if x is None else x
    return columns(x=out, q1=q1, q2=q2, from_vdd=from_vdd, from_vddl=from_vddl)


@pytest.fixture
def static(runner, monkeypatch, tmp_path):
    def run(states, corner="tt", **options):
        settled_waves.install(runner, monkeypatch, tmp_path, "static", states, **options)
        return runner.static_figures(corner, "", "schematic")
    return run


@pytest.mark.parametrize("higher", [0, 1])
def test_supply_of_worse_state(static, higher):
    # The higher state draws less from VDD alone, so VDDL has to be counted to pick it.
    vdd = VDD["tt"]
    states = {str(higher): state_columns(higher, vdd, 1e-6, 1e-6, 6e-10, 3e-10),
              str(1 - higher): state_columns(1 - higher, vdd, 1e-6, 1e-6, 7e-10, 1e-11)}
    figures = static(dict(sorted(states.items())))

    assert figures[f"a{higher}_supply_na"] == pytest.approx(0.90, rel=1e-4)
    assert figures[f"a{1 - higher}_supply_na"] == pytest.approx(0.71, rel=1e-4)
    assert figures["supply_na"] == pytest.approx(0.90, rel=1e-4)


@pytest.mark.parametrize("state, node", [(0, "q1"), (0, "q2"), (1, "q1"), (1, "q2")])
def test_held_worst(static, state, node):
    vdd = VDD["tt"]
    held = {(0, "q1"): 3e-6, (0, "q2"): 4e-9, (1, "q1"): 6e-9, (1, "q2"): 2e-6}
    held[state, node] = 5e-5
    figures = static({str(s): state_columns(s, vdd, held[s, "q1"], held[s, "q2"], 7e-10, 2e-11) for s in (0, 1)})

    for (s, n), value in held.items():
        assert figures[f"a{s}_{n}_held"] == pytest.approx(value, rel=1e-3)
    assert figures["held_worst"] == pytest.approx(5e-5, rel=1e-3)


def test_held_level_read_once_settled(static):
    """Q1 of the state with A low sags from its rail to 20% of VDD below it by 8 ms: the
    figure is the settled level, not the one at 1 ms."""
    vdd = VDD["ss"]
    low = state_columns(0, vdd, 1e-6, 1e-6, 7e-10, 2e-11)
    low["q1"] = step(vdd, 0.8 * vdd, 8e-3)
    figures = static({"0": low, "1": state_columns(1, vdd, 1e-6, 1e-6, 7e-10, 2e-11)}, "ss")
    assert figures["a0_q1_held"] == pytest.approx(0.2)
    assert figures["a0_settled_ms"] == pytest.approx(16)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("inside", [True, False])
def test_static_x_threshold(static, corner, state, inside):
    vdd = VDD[corner]
    threshold, inward = (0.9 * vdd, 1) if state else (0.1 * vdd, -1)
    out = threshold + (inward if inside else -inward) * HAIR
    states = {str(s): state_columns(s, vdd, 1e-6, 2e-6, 7e-10, 2e-11, out if s == state else None) for s in (0, 1)}

    if inside:
        assert static(states, corner)["a0_supply_na"] == pytest.approx(0.72, rel=1e-4)
    else:
        with pytest.raises(settling.Failed, match=f"X is at .* with A = {state}"):
            static(states, corner)


@pytest.mark.parametrize("printed", [[], ["0"], ["1", "0"]])
def test_static_states_missing_or_out_of_order(static, printed):
    vdd = VDD["tt"]
    states = {str(s): state_columns(s, vdd, 1e-6, 2e-6, 7e-10, 2e-11) for s in (0, 1)}
    with pytest.raises(settling.Failed, match="not printed in order"):
        static(states, printed=printed)


def test_static_node_still_moving_fails(static):
    vdd = VDD["tt"]
    states = {str(s): state_columns(s, vdd, 1e-6, 2e-6, 7e-10, 2e-11) for s in (0, 1)}
    states["0"]["q2"] = doubling_drift(1.2)
    with pytest.raises(settling.Failed, match="static state 0: q2 still moves"):
        static(states)


def test_static_missing_file_fails(runner, monkeypatch, tmp_path):
    vdd = VDD["tt"]
    states = {str(s): state_columns(s, vdd, 1e-6, 2e-6, 7e-10, 2e-11) for s in (0, 1)}
    folder = settled_waves.install(runner, monkeypatch, tmp_path, "static", states)
    simulate = runner.simulate

    def lose(*args, **kwargs):
        found = simulate(*args, **kwargs)
        (folder / "static_0.txt").unlink()
        return found
    monkeypatch.setattr(runner, "simulate", lose)
    with pytest.raises(runner.Failed, match="cannot read"):
        runner.static_figures("tt", "", "schematic")
