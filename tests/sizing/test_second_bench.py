"""The lowest VDDL and the held level of daxlate_lsh_1 at ss against decks of our own.

The sweep and static benches use the runner's decks and decisions, so each figure
is repeated here by a deck that reaches it another way. The held levels come from
transients that pulse A high once and then hold it low, or raise A and hold it high,
until the cell has settled, not from a DC point. The lowest VDDL is checked with
long runs of 16 periods from each DC point, with A's first edge at 0.25 us and X
read by this file 1 ns before each following edge, the time at which the bench
judges a level. Both decks are written from the sizing note's conditions for the
slow corner, and run on the schematic, since the extracted netlist is made only
later in the build.
"""

import concurrent.futures
import re

import pytest

from conftest import ROOT, load_runner

SCHEMATIC = (ROOT / "cells" / "daxlate_lsh_1" / "daxlate_lsh_1.spice").read_text()
VDD = 1.32
SCALE = 0.9

# With its idle leakers a held node still moves some tens of ms after the edge at
# 0 C, so the deck holds A for 300 ms. The nodes of the two states differ by about a
# sixth at ss, so 5% tells them apart.
HELD_TOLERANCE = 0.05

SETTLE = """\
* daxlate_lsh_1 at ss, A raised once and then held {state}
.lib cornerMOSlv.lib mos_ss
.option temp = 0
.include cell.spice
vvdd vdd 0 1.32
vvddl vddl 0 0.36
vvss vss 0 0
va a 0 pwl(0 0 1u 0 1.0001u 0.36 2u 0.36 2.0001u {end})
xcell a x vdd vddl vss daxlate_lsh_1
cload x 0 5f
.control
tran 10n 300m 0 10u
meas tran node_end find v(xcell.{node}) at=299m
echo "settled $&node_end"
quit
.endc
.end
"""

CONVERT = """\
* daxlate_lsh_1 at ss, 16 periods of a 1 MHz input from the DC point with A {state}
.lib cornerMOSlv.lib mos_ss
.option temp = 0
.include cell.spice
.param applied = {applied}
vvdd vdd 0 1.32
vvddl vddl 0 {{applied}}
vvss vss 0 0
va a 0 pulse({first} {second} 0.25u 100p 100p 499.9n 1u)
xcell a x vdd vddl vss daxlate_lsh_1
cload x 0 5f
.control
tran 1n 16.25u
linearize v(x)
wrdata x.txt v(x)
quit
.endc
.end
"""


def converts(own_deck, folder, nominal, start_high):
    """Whether X is past 90% or 10% of VDD 1 ns before each edge after the first, in the
    input's sense, over 32 edges."""
    applied = f"{0.9 * nominal:.5f}"
    deck = CONVERT.format(state="high" if start_high else "low", applied=applied,
                          first=applied if start_high else 0, second=0 if start_high else applied)
    folder.mkdir()
    own_deck(folder, "convert.cir", deck, SCHEMATIC)
    points = [[float(word) for word in line.split()] for line in (folder / "x.txt").read_text().splitlines()]
    assert all(len(point) == 2 for point in points) and len(points) > 10000
    step = points[1][0] - points[0][0]

    for edge in range(32):
        read = 0.25e-6 + (edge + 1) * 0.5e-6 - 1e-9
        level = points[round(read / step)][1]
        rising = (edge % 2 == 0) != start_high
        if not (level >= 0.9 * VDD if rising else level <= 0.1 * VDD):
            return False
    return True


def own_held(own_deck, folder, state):
    """The distance from its rail, as a fraction of VDD, of the node that state holds
    high: Q1 with A held low, Q2 with A held high."""
    node = "q2" if state else "q1"
    folder.mkdir()
    log = own_deck(folder, "settle.cir", SETTLE.format(state="high" if state else "low",
                                                       end=0.36 if state else 0, node=node), SCHEMATIC)
    match = re.search(r"^settled ([-+0-9.eE]+)\s*$", log, re.M)
    assert match, log
    return (VDD - float(match[1])) / VDD


def test_held_level_against_settled_transient(own_deck, tmp_path):
    runner = load_runner("daxlate_lsh_1")
    runner.build = tmp_path / "build"
    figures = runner.static_figures("ss", runner.resized({}), "schematic")

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(own_held, own_deck, tmp_path / f"settle_{state}", state) for state in (0, 1)]
        low, high = [job.result() for job in jobs]

    assert 0 < low < 0.5 and 0 < high < 0.5
    assert low != pytest.approx(high, rel=2 * HELD_TOLERANCE)
    assert figures["a0_q1_held"] == pytest.approx(low, rel=HELD_TOLERANCE)
    assert figures["a1_q2_held"] == pytest.approx(high, rel=HELD_TOLERANCE)
    assert figures["held_worst"] == pytest.approx(max(low, high), rel=HELD_TOLERANCE)


def test_lowest_vddl_against_own_long_runs(own_deck, tmp_path):
    """The runner's 2 mV refinement from the lowest 20 mV step from 0.40 V down that
    converts in both regimes on the schematic, as the sweep refines from its coarse
    bottom, against long runs of our own at its bottom and one step below."""
    runner = load_runner("daxlate_lsh_1")
    runner.build = tmp_path / "build"
    schematic = runner.resized({})

    def works(nominal):
        first = runner.first_edges("ss", f"start_{nominal:.3f}", schematic, "schematic", nominal, 0.002, 1)[nominal]
        return all(run.converts for run in first) and runner.steady("ss", schematic, "schematic", nominal).steady

    coarse = 0.40
    assert works(coarse)
    while works(round(coarse - 0.02, 3)):
        coarse = round(coarse - 0.02, 3)

    lowest = runner.refine("ss", schematic, "schematic", coarse, {})
    below = round(lowest - 0.002, 3)
    assert round(coarse - 0.018, 3) <= lowest < 0.40

    # four ngspice runs, one thread each
    cases = [(nominal, start_high) for nominal in (lowest, below) for start_high in (False, True)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        jobs = [pool.submit(converts, own_deck, tmp_path / f"own_{nominal:.3f}_{int(start_high)}", nominal, start_high)
                for nominal, start_high in cases]
        verdicts = [job.result() for job in jobs]
    assert verdicts[:2] == [True, True]
    assert verdicts[2:] != [True, True]
