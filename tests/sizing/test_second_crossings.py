"""The sweep's count of X crossings against a count of our own.

The second deck runs daxlate_lsh_1 at the slow corner and nominal VDDL from each DC
point, with A's first edge 50 ns in and a second one 500 ns later. It writes X on a
uniform 0.5 ns grid with linearize, and the crossings of VDD/2 in each half period
are counted here. It is written from the sizing note's conditions, not from the
runner's sweep deck. daxlate_lsh_1 as committed crosses once an edge. With a
one-finger input inverter X glitches on the first rising edge from DC and never
falls from DC with A high, so the two counts must differ.
"""

import concurrent.futures

import pytest

from conftest import load_runner

DECK = """\
* daxlate_lsh_1 at ss from the DC point with A {state}, X written out for its crossings
.lib cornerMOSlv.lib mos_ss
.option temp = 0
.include cell.spice

vvdd vdd 0 1.32
vvddl vddl 0 0.36
vvss vss 0 0
va a 0 pulse({first} {second} 50n 100p 100p 499.9n 1u)
xcell a x vdd vddl vss daxlate_lsh_1
cload x 0 5f

.control
tran 0.5n 1.05u
linearize v(x)
wrdata x.txt v(x)
quit
.endc

.end
"""


def own_counts(own_deck, folder, text, start_high):
    deck = DECK.format(state="high" if start_high else "low",
                       first=0.36 if start_high else 0, second=0 if start_high else 0.36)
    own_deck(folder, "x.cir", deck, cell_text=text)
    points = []
    for line in (folder / "x.txt").read_text().splitlines():
        columns = [float(word) for word in line.split()]
        assert len(columns) == 2, line
        points.append(columns)
    assert len(points) > 2000

    # half periods from 50 ns and 550 ns
    counts = []
    for begin in (50e-9, 550e-9):
        window = [value for time, value in points if begin <= time <= begin + 500e-9]
        counts.append(sum(1 for a, b in zip(window, window[1:]) if (a > 0.66) != (b > 0.66)))
    return counts


def runner_counts(runner, text, name):
    runs = runner.first_edges("ss", name, text, "crossings", 0.40, 0.02, 1)[0.40]
    return [[edge.crossings for edge in run.edges] for run in runs]


@pytest.fixture
def lsh_runner(tmp_path):
    runner = load_runner("daxlate_lsh_1")
    runner.build = tmp_path / "build"
    return runner


def test_crossings_against_waveform(lsh_runner, own_deck, tmp_path):
    committed = lsh_runner.resized({})
    weak_input = lsh_runner.resized({"XMPI": (1, 0.84, None), "XMNI": (1, 0.63, None)})
    cases = [(text, start_high, tmp_path / f"own_{name}_{int(start_high)}")
             for name, text in (("committed", committed), ("weak", weak_input)) for start_high in (False, True)]
    for _, _, folder in cases:
        folder.mkdir()

    # six ngspice runs, one thread each
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        ours = [pool.submit(own_counts, own_deck, folder, text, start_high) for text, start_high, folder in cases]
        theirs = [pool.submit(runner_counts, lsh_runner, text, name) for text, name in ((committed, "committed"), (weak_input, "weak"))]
        ours = [job.result() for job in ours]
        theirs = [count for job in theirs for count in job.result()]

    assert theirs == ours
    assert ours[:2] == [[1, 1], [1, 1]]
    assert ours[2:] != ours[:2]
