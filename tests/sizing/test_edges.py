"""The judgement of X edge by edge, on waveforms written by hand."""

import importlib.util
import math

import pytest

import waves
from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("edges", ROOT / "cells" / "shifter_sizing" / "edges.py")
edges = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(edges)

VDD = 1.32


def judged(start_high, delays, extra=()):
    times, x = waves.series(VDD, start_high, delays, extra)
    return edges.judge(times, x, VDD, start_high, len(delays))


# Delays and senses

@pytest.mark.parametrize("start_high", [False, True])
def test_delays_read_edge_by_edge(start_high):
    run = judged(start_high, [120.0, 300.0, 130.0, 310.0])
    assert run.converts
    assert [edge.rising for edge in run.edges] == ([True, False] * 2 if not start_high else [False, True] * 2)
    assert [edge.delay_ns for edge in run.edges] == pytest.approx([120.0, 300.0, 130.0, 310.0], abs=1e-3)
    first_sense = not start_high
    assert run.delays(first_sense) == pytest.approx([120.0, 130.0], abs=1e-3)
    assert run.delays(not first_sense) == pytest.approx([300.0, 310.0], abs=1e-3)


@pytest.mark.parametrize("late", [0, 1])
def test_edge_too_late_fails_alone(late):
    """X turns 1 ns before the next edge only on one edge, which then misses its 90% or 10%."""
    delays = [100.0, 100.0]
    delays[late] = 499.0
    run = judged(False, delays)
    assert not run.converts
    assert [edge.converts for edge in run.edges] == [index != late for index in range(2)]
    assert "of VDD 1 ns before the next edge" in run.edges[late].why


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("inside", [True, False])
def test_level_just_past_threshold(rising, inside):
    """X stops a hair inside or outside 90% or 10% of VDD at the read point."""
    threshold = (0.9 if rising else 0.1) * VDD
    inward = 1 if rising else -1
    stop = threshold + (inward if inside else -inward) * 1e-5
    start_high = not rising
    edge, read = 50e-9, 50e-9 + 500e-9 - 1e-9
    times = [0.0, edge + 100e-9, edge + 101e-9, read + 0.5e-9]
    start = VDD if start_high else 0.0
    x = [start, start, stop, stop]
    run = edges.judge(times, x, VDD, start_high, 1)
    assert run.edges[0].converts is inside


def test_no_transition():
    run = judged(False, [None])
    assert not run.converts
    assert "0 times" in run.edges[0].why
    assert run.edges[0].delay_ns is None


def test_glitch_fails():
    """X goes through VDD/2 three times after one input edge, ending where it should."""
    glitch = [(200e-9, 0.0), (201e-9, VDD), (202e-9, 0.0)]
    run = judged(False, [None, None], extra=glitch)
    assert not run.converts
    assert "X crosses VDD/2 2 times" in run.edges[0].why


def test_wrong_sense_fails():
    """X falls after a rising input from a DC level that was already high."""
    times = [0.0, 150e-9, 151e-9, 560e-9]
    x = [VDD, VDD, 0.0, 0.0]
    run = edges.judge(times, x, VDD, False, 1)
    assert not run.holds_dc
    assert "wrong sense" in run.edges[0].why


@pytest.mark.parametrize("start_high", [False, True])
def test_wrong_dc_level_fails(start_high):
    times, x = waves.series(VDD, start_high, [100.0, 100.0])
    x[0] = 0.5 * VDD
    run = edges.judge(times, x, VDD, start_high, 2)
    assert not run.holds_dc
    assert not run.converts
    assert run.first_failure().startswith("X is not at its level")


# Steady state

def steady_delays(rise, fall):
    delays = []
    for rising, falling in zip(rise, fall):
        delays += [rising, falling]
    return delays


def test_settled_run():
    rise = [370.0, 460.0, 468.0, 470.4] + [471.0] * 10
    fall = [448.0, 435.0, 430.0] + [426.0] * 11
    run = judged(False, steady_delays(rise, fall))
    assert run.converts and run.settled and run.steady
    assert run.growth_ns(True) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("growth, settled", [(edges.SETTLED_NS - 0.01, True), (edges.SETTLED_NS + 0.01, False)])
@pytest.mark.parametrize("rising", [True, False])
def test_delay_growing_at_the_end(growth, settled, rising):
    """The delay of one sense grows by just under or just over the limit over the last two
    periods, and stays within the half period."""
    steady = [200.0] * 12 + [200.0 + growth / 2, 200.0 + growth]
    other = [150.0] * 14
    rise, fall = (steady, other) if rising else (other, steady)
    run = judged(False, steady_delays(rise, fall))
    assert run.converts
    assert run.growth_ns(rising) == pytest.approx(growth, abs=1e-3)
    assert run.settled is settled
    assert run.steady is settled


def test_delay_growing_past_the_half_period():
    """The falling delay grows each period until an edge comes too late."""
    fall = [437.0 + 9.0 * period for period in range(14)]
    rise = [300.0] * 14
    run = judged(False, steady_delays(rise, [delay if delay < 499.0 else None for delay in fall]))
    assert not run.converts
    late = next(index for index, edge in enumerate(run.edges) if not edge.converts)
    assert not run.edges[late].rising and late == 2 * 7 + 1


def test_shrinking_delay_is_settled():
    rise = [400.0 - 5.0 * period for period in range(14)]
    run = judged(False, steady_delays(rise, [150.0] * 14))
    assert run.settled


def test_growth_needs_three_periods():
    run = judged(False, [100.0, 100.0, 100.0, 100.0])
    assert run.growth_ns(True) is None
    assert not run.settled


# Reading wrdata files

def test_read_waves(tmp_path):
    path = tmp_path / "x.txt"
    path.write_text(waves.text(VDD, False, [100.0, 100.0], inner=(0.5, -0.1)))
    times, values = edges.read_waves(path, 3)
    assert len(values) == 3 and len(times) == len(values[0]) > 4
    assert values[2][0] == pytest.approx(-0.1)


@pytest.mark.parametrize("content", [
    "",
    "0 1.32\n",
    "0 1.32\n1e-9 1.32 0.4\n",
    "0 1.32\n1e-9 1.3.2\n",
    "0 1.32\n1e-9 nan\n",
    "0 1.32\n0 1.32\n",
    "0 1.32\n2e-9 1.32\n1e-9 1.32\n",
])
def test_garbled_waves_fail(tmp_path, content):
    path = tmp_path / "x.txt"
    path.write_text(content)
    with pytest.raises(edges.Failed):
        edges.read_waves(path, 1)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(edges.Failed, match="cannot read"):
        edges.read_waves(tmp_path / "none.txt", 1)


def test_short_waveform_fails():
    times, x = waves.series(VDD, False, [100.0, 100.0])
    cut = [index for index, time in enumerate(times) if time < 500e-9]
    with pytest.raises(edges.Failed, match="ends at"):
        edges.judge([times[index] for index in cut], [x[index] for index in cut], VDD, False, 2)


def test_level_between_points():
    assert edges.level_at([0.0, 1.0, 3.0], [0.0, 1.0, 0.0], 2.0) == pytest.approx(0.5)
    assert math.isclose(edges.level_at([0.0, 1.0], [0.2, 0.4], 0.0), 0.2)
