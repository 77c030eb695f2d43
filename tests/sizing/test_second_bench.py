"""The lowest VDDL and the held level of daxlate_lsh_1 at ss against decks of our own.

The sweep and static benches use the runner's decks and decisions, so each figure
is repeated here by a deck that reaches it another way. The held level comes from a
transient that pulses A high once and then holds it low until the cell has settled,
not from a DC point. The lowest VDDL is checked with an input whose first edge
comes at 0.25 us, with X read by this file at the end of each half period. Both
decks are written from the sizing note's conditions for the slow corner.
"""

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
* daxlate_lsh_1 at ss, a 1 MHz input whose first edge comes at 0.25 us
.lib cornerMOSlv.lib mos_ss
.option temp = 0
.include cell.spice
.param applied = 0.36
vvdd vdd 0 1.32
vvddl vddl 0 {{applied}}
vvss vss 0 0
va a 0 pulse(0 {{applied}} 0.25u 100p 100p 499.9n 1u)
xcell a x vdd vddl vss daxlate_lsh_1
cload x 0 5f
.control
foreach nominal {nominals}
  let applied = $nominal * 0.9
  alterparam applied = $&applied
  reset
  tran 0.5n 2.3u
  meas tran x1 find v(x) at=0.749u
  meas tran x2 find v(x) at=1.249u
  meas tran x3 find v(x) at=1.749u
  meas tran x4 find v(x) at=2.249u
  echo "read $nominal $&x1 $&x2 $&x3 $&x4"
end
quit
.endc
.end
"""


def converts(levels):
    """X high, low, high, low at the ends of the half periods, past 90% and 10% of VDD."""
    return all(level >= 0.9 * VDD if k % 2 == 0 else level <= 0.1 * VDD for k, level in enumerate(levels))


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


def test_lowest_vddl_against_own_reading(own_deck, tmp_path):
    runner = load_runner("daxlate_lsh_1")
    runner.build = tmp_path / "build"
    steps = runner.sweep("ss", "sweep_fine", runner.resized({}), "schematic", 0.386, 0.002, 5)
    lowest = runner.last_working(steps)
    assert lowest is not None and lowest > 0.378

    # It converts at the runner's bottom and not 10 mV below.
    folder = tmp_path / "convert"
    folder.mkdir()
    below = round(lowest - 0.010, 3)
    log = own_deck(folder, "convert.cir", CONVERT.format(nominals=f"{lowest:.3f} {below:.3f}"), SCHEMATIC)
    rows = re.findall(r"^read ([0-9.]+) ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$", log, re.M)
    assert len(rows) == 2, log
    read = {round(float(row[0]), 3): [float(level) for level in row[1:]] for row in rows}
    assert converts(read[round(lowest, 3)])
    assert not converts(read[below])
