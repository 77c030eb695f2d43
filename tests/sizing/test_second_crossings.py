"""The sweep's count of X crossings against a count of our own.

The second deck writes X with wrdata at the slow corner and nominal VDDL, and the
crossings of VDD/2 are counted here between printed points. It is written from the
sizing note's conditions, not from the runner's sweep deck. daxlate_lsh_1 as
committed crosses four times; with a one-finger input inverter its falling edge
of X comes too late once, so the two counts must differ.
"""

import concurrent.futures
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]

DECK = """\
* daxlate_lsh_1 at ss, X written out for its crossings
.lib cornerMOSlv.lib mos_ss
.option temp = 0
.include cell.spice

vvdd vdd 0 1.32
vvddl vddl 0 0.36
vvss vss 0 0
va a 0 pulse(0 0.36 0.5u 100p 100p 499.9n 1u)
xcell a x vdd vddl vss daxlate_lsh_1
cload x 0 5f

.control
tran 0.5n 2.5u
wrdata x.txt v(x)
quit
.endc

.end
"""


def own_count(own_deck, folder, text):
    own_deck(folder, "x.cir", DECK, cell_text=text)
    values = []
    for line in (folder / "x.txt").read_text().splitlines():
        columns = [float(word) for word in line.split()]
        assert len(columns) == 2, line
        values.append(columns[1])
    assert len(values) > 1000
    return sum(1 for a, b in zip(values, values[1:]) if (a > 0.66) != (b > 0.66))


@pytest.fixture
def lsh_runner(tmp_path):
    spec = importlib.util.spec_from_file_location("daxlate_lsh_1_sizing", ROOT / "cells" / "daxlate_lsh_1" / "sizing" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.RUNNER.build = tmp_path / "build"
    return module.RUNNER


def runner_count(runner, text, name):
    log, _ = runner.simulate("ss", "sweep", name, text, "crossings", (0.40, 0.02, 1))
    line = next(line for line in log.splitlines() if line.startswith("step "))
    return round(float(line.split()[9]))


def test_crossings_against_waveform(lsh_runner, own_deck, tmp_path):
    committed = lsh_runner.resized({})
    weak_input = lsh_runner.resized({"XMPI": (1, 0.84, None), "XMNI": (1, 0.63, None)})
    folders = [tmp_path / "own_committed", tmp_path / "own_weak"]
    for folder in folders:
        folder.mkdir()

    # four ngspice runs, one thread each
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        ours = [pool.submit(own_count, own_deck, folder, text) for folder, text in zip(folders, (committed, weak_input))]
        theirs = [pool.submit(runner_count, lsh_runner, text, name)
                  for text, name in ((committed, "committed"), (weak_input, "weak"))]
        ours = [job.result() for job in ours]
        theirs = [job.result() for job in theirs]

    assert theirs == ours
    assert ours[0] == 4
    assert ours[1] != ours[0]
