"""The runner's static supply current at tt against a deck of our own.

The second deck ties A to VSS inside the same net and reads the current where it
returns to ground, through a 0 V source, instead of at the supplies. It is written
from the sizing note's conditions, not from the runner's corner table.
"""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

SCHEMATIC = pathlib.Path(__file__).resolve().parents[2] / "cells" / "daxlate_lshc_1" / "daxlate_lshc_1.spice"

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


def returned_current(folder):
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    with open(kit) as source:
        (folder / ".spiceinit").write_text(source.read() + "\nset num_threads=1\n")
    shutil.copy(SCHEMATIC, folder)
    (folder / "returned.cir").write_text(DECK)

    # The kit's start-up file names $PDK in its OSDI paths, and PDK names another kit here.
    result = subprocess.run(["ngspice", "-b", "returned.cir"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"\berror\b", log, re.I), log
    match = re.search(r"^returned ([-+0-9.eE]+)\s*$", log, re.M)
    assert match, log
    return float(match[1]) * 1e9


def test_a0_supply_against_returned_current(runner, monkeypatch, tmp_path):
    monkeypatch.setattr(runner, "BUILD", tmp_path / "build")
    figures = runner.static("tt", runner.resized({}), "schematic")
    second = tmp_path / "second"
    second.mkdir()
    returned = returned_current(second)

    assert returned > 0
    assert figures["a0_supply_na"] == pytest.approx(returned, rel=TOLERANCE)

    # The check must be able to tell the states apart.
    assert figures["a1_supply_na"] != pytest.approx(returned, rel=TOLERANCE)
