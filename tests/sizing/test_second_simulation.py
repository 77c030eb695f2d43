"""The conventional_runner's static supply current at tt against a deck of our own.

The second deck ties A to VSS inside the same net and reads the current where it
returns to ground, through a 0 V source, instead of at the supplies. It is written
from the sizing note's conditions, not from the conventional_runner's corner table.
"""

import re

import pytest

# The two states differ by under 4% at tt, so 5% would not show them swapped.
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


SUPPLY_DOWN = DECK.replace("with A low,", "with A low and VDDL at 0 V,").replace("vvddl vddl 0 0.60", "vvddl vddl 0 0")


def test_vddl_off_supply_against_returned_current(conventional_runner, own_deck, monkeypatch, tmp_path):
    monkeypatch.setattr(conventional_runner, "build", tmp_path / "build")
    figures = conventional_runner.supplies("tt", conventional_runner.resized({}), "schematic")
    second = tmp_path / "second"
    second.mkdir()
    assert "vvddl vddl 0 0\n" in SUPPLY_DOWN
    returned = returned_current(own_deck, second, SUPPLY_DOWN)

    assert returned > 0
    assert figures["vddl_off_supply_na"] == pytest.approx(returned, rel=TOLERANCE)
    # With VDD down instead the current is far smaller, so a swapped case would show.
    assert figures["vdd_off_supply_na"] != pytest.approx(returned, rel=TOLERANCE)
