"""The conventional_runner's static and island_off currents at tt against decks of our own.

The static deck ties A to VSS inside the same net and reads the current where it
returns to ground, through a 0 V source, instead of at the supplies, from a DC
point. The island_off deck steps VDDL off in 1 us under two copies of the cell, one
with A on VSS and one with A on the VDDL net itself, runs with a fixed 20 us step,
and averages the current through a 0 V source in each copy's VDD pin from 40 to
50 ms. Both are written from the sizing note's conditions, not from the
conventional_runner's corner table.
"""

import re

import pytest

# The two static states differ by under 4% at tt, so 5% would not show them swapped.
# The island_off cases differ twentyfold, and VDDL draws under 1% of VDD's current.
TOLERANCE = 0.01

DECK = """\
* daxlate_lshc_1 with A low, current read where it returns to ground
.lib cornerMOSlv.lib mos_tt
.option temp = 25
.include daxlate_lshc_1.spice

vvdd vdd 0 1.20
vvddl vddl 0 0.60
vreturn vss 0 0
xcell vss x vdd vddl vss daxlate_lshc_1

.control
op
let returned = i(vreturn)
echo "returned $&returned"
quit
.endc

.end
"""


def returned_current(own_deck, folder, deck=DECK):
    log = own_deck(folder, "returned.cir", deck)
    match = re.search(r"^returned ([-+0-9.eE]+)\s*$", log, re.M)
    assert match, log
    return float(match[1]) * 1e9


def test_a0_supply_against_returned_current(conventional_runner, own_deck, monkeypatch, tmp_path):
    monkeypatch.setattr(conventional_runner, "build", tmp_path / "build")
    figures = conventional_runner.static("tt", conventional_runner.resized({}), "schematic")
    second = tmp_path / "second"
    second.mkdir()
    returned = returned_current(own_deck, second)

    assert returned > 0
    assert figures["a0_supply_na"] == pytest.approx(returned, rel=TOLERANCE)

    # The check must be able to tell the states apart.
    assert figures["a1_supply_na"] != pytest.approx(returned, rel=TOLERANCE)


ISLAND_OFF = """\
* daxlate_lshc_1 at tt, VDDL stepped off with A low and with A on VDDL
.lib cornerMOSlv.lib mos_tt
.option temp = 25
.include daxlate_lshc_1.spice

vvdd vdd 0 1.20
vlow_pin vdd low_pin 0
vfollowing_pin vdd following_pin 0
vvddl vddl 0 pwl(0 0.60 100u 0.60 101u 0)
vvss vss 0 0
xlow vss low_x low_pin vddl vss daxlate_lshc_1
xfollowing vddl following_x following_pin vddl vss daxlate_lshc_1
clow low_x 0 5f
cfollowing following_x 0 5f

.control
tran 20u 50m 0 20u
meas tran low avg i(vlow_pin) from=40m to=50m
meas tran following avg i(vfollowing_pin) from=40m to=50m
echo "drawn $&low $&following"
quit
.endc

.end
"""


def test_island_off_supply_against_averaged_pin_current(conventional_runner, own_deck, monkeypatch, tmp_path):
    monkeypatch.setattr(conventional_runner, "build", tmp_path / "build")
    figures = conventional_runner.island_off_figures("tt", conventional_runner.resized({}), "schematic")
    second = tmp_path / "second"
    second.mkdir()
    log = own_deck(second, "island_off.cir", ISLAND_OFF)
    match = re.search(r"^drawn ([-+0-9.eE]+) ([-+0-9.eE]+)\s*$", log, re.M)
    assert match, log
    low, following = float(match[1]) * 1e9, float(match[2]) * 1e9

    assert 0 < low < following
    assert figures["held_low_settled_supply_na"] == pytest.approx(low, rel=TOLERANCE)
    assert figures["following_settled_supply_na"] == pytest.approx(following, rel=TOLERANCE)
    assert figures["supply_na"] == pytest.approx(following, rel=TOLERANCE)
