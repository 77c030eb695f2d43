"""The lowest VDDL and the held level of daxlate_lsh_1 at ss against decks of our own.

The sweep and static benches use the runner's decks and decisions, so each figure
is repeated here by a deck that reaches it another way. The held level comes from a
transient that pulses A high once and then holds it low until the cell has settled,
not from a DC point. The lowest VDDL is checked with long runs of 16 periods from
each DC point, with A's first edge at 0.25 us and X read by this file 2 ns before
each following edge. Both decks are written from the sizing note's conditions for
the slow corner, and run on the schematic, since the extracted netlist is made
only later in the build.
"""

import concurrent.futures
import re

import pytest

from conftest import ROOT, load_runner

SCHEMATIC = (ROOT / "cells" / "daxlate_lsh_1" / "daxlate_lsh_1.spice").read_text()
VDD = 1.32
SCALE = 0.9

# Q1 settles within about 1 ms at 0 C. The states differ by a third, so 5% tells them apart.
HELD_TOLERANCE = 0.05

SETTLE = """\
* daxlate_lsh_1 at ss, A pulsed high once and then held low
.lib cornerMOSlv.lib mos_ss
.option temp = 0
.include cell.spice
vvdd vdd 0 1.32
vvddl vddl 0 0.36
vvss vss 0 0
va a 0 pwl(0 0 1u 0 1.0001u 0.36 2u 0.36 2.0001u 0)
xcell a x vdd vddl vss daxlate_lsh_1
cload x 0 5f
.control
tran 10n 3m 0 2u
meas tran q1_end find v(xcell.q1) at=2.99m
echo "settled $&q1_end"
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
    """Whether X is past 90% or 10% of VDD 2 ns before each edge after the first, in the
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
        read = 0.25e-6 + (edge + 1) * 0.5e-6 - 2e-9
        level = points[round(read / step)][1]
        rising = (edge % 2 == 0) != start_high
        if not (level >= 0.9 * VDD if rising else level <= 0.1 * VDD):
            return False
    return True


def test_held_level_against_settled_transient(own_deck, tmp_path):
    runner = load_runner("daxlate_lsh_1")
    runner.build = tmp_path / "build"
    figures = runner.static_figures("ss", runner.resized({}), "schematic")

    folder = tmp_path / "settle"
    folder.mkdir()
    log = own_deck(folder, "settle.cir", SETTLE, SCHEMATIC)
    match = re.search(r"^settled ([-+0-9.eE]+)\s*$", log, re.M)
    assert match, log
    settled = (VDD - float(match[1])) / VDD

    assert 0 < settled < 0.5
    assert figures["a0_q1_held"] == pytest.approx(settled, rel=HELD_TOLERANCE)
    assert figures["held_worst"] == pytest.approx(settled, rel=HELD_TOLERANCE)
    assert figures["a1_q2_held"] != pytest.approx(settled, rel=HELD_TOLERANCE)


def test_lowest_vddl_against_own_long_runs(own_deck, tmp_path):
    """The runner's 2 mV refinement from 0.40 V, which converts in both regimes on the
    schematic, against long runs of our own at its bottom and one step below."""
    runner = load_runner("daxlate_lsh_1")
    runner.build = tmp_path / "build"
    schematic = runner.resized({})
    assert all(run.converts for run in runner.first_edges("ss", "start", schematic, "schematic", 0.40, 0.002, 1)[0.40])
    start = runner.steady("ss", schematic, "schematic", 0.40)
    assert start.converts and start.settled

    lowest = runner.refine("ss", schematic, "schematic", 0.40, {})
    below = round(lowest - 0.002, 3)
    assert lowest < 0.40

    # four ngspice runs, one thread each
    cases = [(nominal, start_high) for nominal in (lowest, below) for start_high in (False, True)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        jobs = [pool.submit(converts, own_deck, tmp_path / f"own_{nominal:.3f}_{int(start_high)}", nominal, start_high)
                for nominal, start_high in cases]
        verdicts = [job.result() for job in jobs]
    assert verdicts[:2] == [True, True]
    assert verdicts[2:] != [True, True]
