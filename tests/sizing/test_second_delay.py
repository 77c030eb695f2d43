"""The runner's A-to-X delays of daxlate_lshc_1 at tt against decks of our own.

The second decks write A and X with wrdata, and the crossings of 50% of VDDL and of
VDD are found here by linear interpolation between printed points. One deck holds
A high at its DC point and lets it fall once, for the first falling delay from DC.
The other runs 14 periods of a 1 MHz input that starts after 0.5 us and keeps the
last 1.2 us, for the settled delays. They are written from the sizing note's
conditions, not from the runner's decks.
"""

import concurrent.futures

import pytest

# The rising and falling delays differ about eightfold at tt, and 5% is a few ps.
TOLERANCE = 0.05

HEADER = """\
* daxlate_lshc_1 at tt, A and X written out for the crossings
.lib cornerMOSlv.lib mos_tt
.option temp = 25
.include daxlate_lshc_1.spice

vvdd vdd 0 1.20
vvddl vddl 0 0.60
vvss vss 0 0
xcell a x vdd vddl vss daxlate_lshc_1
cload x 0 5f
"""

FROM_HIGH = HEADER + """
va a 0 pwl(0 0.60 0.2u 0.60 0.2001u 0)
.control
tran 20p 0.9u
wrdata waves.txt v(a) v(x)
quit
.endc
.end
"""

SETTLED = HEADER + """
va a 0 pulse(0 0.60 0.5u 100p 100p 499.9n 1u)
.control
tran 0.1n 14.6u 13.4u
wrdata waves.txt v(a) v(x)
quit
.endc
.end
"""


def crossing(times, values, level, rising, after):
    """The first time after 'after' at which values pass level in the given sense."""
    for i in range(1, len(times)):
        if times[i] <= after:
            continue
        before, now = values[i - 1], values[i]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            return times[i - 1] + (level - before) / (now - before) * (times[i] - times[i - 1])
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def waves(own_deck, folder, deck):
    own_deck(folder, "waves.cir", deck)

    # wrdata writes time and value in pairs of columns
    times, a, x = [], [], []
    for line in (folder / "waves.txt").read_text().splitlines():
        columns = [float(word) for word in line.split()]
        assert len(columns) == 4, line
        times.append(columns[0])
        a.append(columns[1])
        x.append(columns[3])
    assert len(times) > 1000
    return times, a, x


def delay(times, a, x, rising, after):
    a_edge = crossing(times, a, 0.30, rising, after)
    return (crossing(times, x, 0.60, rising, a_edge) - a_edge) * 1e9


def own_first_fall(own_deck, folder):
    times, a, x = waves(own_deck, folder, FROM_HIGH)
    return delay(times, a, x, False, 0.15e-6)


def own_settled(own_deck, folder):
    # the last period: A rises at 13.5 us and falls at 14.0 us
    times, a, x = waves(own_deck, folder, SETTLED)
    return delay(times, a, x, True, 13.45e-6), delay(times, a, x, False, 13.95e-6)


def test_delays_against_waveforms(conventional_runner, own_deck, monkeypatch, tmp_path):
    monkeypatch.setattr(conventional_runner, "build", tmp_path / "build")
    schematic = conventional_runner.resized({})
    folders = [tmp_path / "first", tmp_path / "settled"]
    for folder in folders:
        folder.mkdir()

    # three ngspice runs side by side, one thread each
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        first = pool.submit(own_first_fall, own_deck, folders[0])
        settled = pool.submit(own_settled, own_deck, folders[1])
        runs = pool.submit(conventional_runner.delay_runs, "tt", schematic, "schematic", 0.60)
        first, (rise, fall), (low, high) = first.result(), settled.result(), runs.result()

    assert 0 < rise < fall
    assert low.delays(True)[-1] == pytest.approx(rise, rel=TOLERANCE)
    assert low.delays(False)[-1] == pytest.approx(fall, rel=TOLERANCE)
    assert high.edges[0].delay_ns == pytest.approx(first, rel=TOLERANCE)

    # the check must be able to tell the edges apart
    assert low.delays(True)[-1] != pytest.approx(fall, rel=TOLERANCE)
    assert low.edges[0].delay_ns != pytest.approx(first, rel=TOLERANCE)
