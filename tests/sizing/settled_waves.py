"""Runs of the static and island_off decks written by hand.

Each column is a function of the time after the run's origin, sampled at the
deck's breakpoints and, for island_off, where VDDL begins to ramp, so a node's
level at each sample time is exact. install()
replaces a runner's simulate() by one that writes a wrdata file for each case and
echoes the case lines, as the decks do.
"""

import sys

from conftest import ROOT

sys.path.insert(0, str(ROOT / "cells" / "shifter_sizing"))
import settling  # noqa: E402
import shifter_sizing  # noqa: E402

VDD = {"tt": 1.20, "ss": 1.32}
ORIGIN = {"static": shifter_sizing.FALL + shifter_sizing.EDGE,
          "island_off": shifter_sizing.RAMP_START + shifter_sizing.RAMP}
COLUMNS = {"static": ["x", "q1", "q2", "from_vdd", "from_vddl"], "island_off": ["x", "q1", "q2", "from_vdd"]}
WORD = {"static": "state", "island_off": "case"}


def constant(value):
    return lambda after: value


def ramp(before, after_value, begin, end):
    """A level that moves linearly from before to after_value over [begin, end]."""
    def level(after):
        if after <= begin:
            return before
        if after >= end:
            return after_value
        return before + (after_value - before) * (after - begin) / (end - begin)
    return level


def step(before, after_value, when):
    """A level that moves over the doubling that ends at when."""
    return ramp(before, after_value, when / 2, when)


def text(deck, columns, end=None):
    """A wrdata file of the columns, {name: function of time after the origin}."""
    origin = ORIGIN[deck]
    stop = origin + settling.SAMPLES[-1] + 1e-3 if end is None else end
    before = [time for time in (origin / 2, shifter_sizing.RAMP_START, origin) if time <= origin]
    times = sorted({0.0, *before, *(time for time in settling.breakpoints(origin) if time < stop), stop})
    return "".join(" ".join(f"{value:.12e}" for value in
                            [time] + [columns[name](time - origin) for name in COLUMNS[deck]]) + "\n"
                   for time in times)


def install(runner, monkeypatch, tmp_path, deck, cases, printed=None, end=None):
    """cases maps each case ("0", "1") to its columns. printed, where given, replaces
    the echoed case lines. Returns the folder that the runs go to."""
    folder = tmp_path / deck

    def simulate(corner, deck_name, folder_name, schematic, variant, steps=None, files=None):
        assert deck_name == deck and "vclock clock 0 pwl(" in files["timing.inc"]
        folder.mkdir(exist_ok=True)
        for case, columns in cases.items():
            (folder / f"{deck}_{case}.txt").write_text(text(deck, columns, end))
        lines = printed if printed is not None else list(cases)
        return "".join(f"{WORD[deck]} {case}\n" for case in lines), folder
    monkeypatch.setattr(runner, "simulate", simulate)
    return folder
