"""The conventional_runner's A-to-X delays at tt against a deck of our own.

The second deck writes the waveforms of A and X with wrdata, and the crossings of
50% of VDDL and of VDD are found here by linear interpolation between printed
points. It is written from the sizing note's conditions, not from the conventional_runner's decks.
"""

import concurrent.futures

import pytest

# The rising and falling delays differ about eightfold at tt, and 5% is a few ps.
# Points 20 ps apart put the crossings within about 1 ps.
TOLERANCE = 0.05

DECK = """\
* daxlate_lshc_1 at tt, A and X written out for the crossings
.lib cornerMOSlv.lib mos_tt
.option temp = 25
.include daxlate_lshc_1.spice

vvdd vdd 0 1.20
vvddl vddl 0 0.60
vvss vss 0 0
va a 0 pulse(0 0.60 0.5u 100p 100p 499.9n 1u)
xcell a x vdd vddl vss daxlate_lshc_1
cload x 0 5f

.control
tran 20p 2.1u 1.4u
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


def second_delays(own_deck, folder):
    own_deck(folder, "waves.cir", DECK)

    # wrdata writes time and value in pairs of columns
    times, a, x = [], [], []
    for line in (folder / "waves.txt").read_text().splitlines():
        columns = [float(word) for word in line.split()]
        assert len(columns) == 4, line
        times.append(columns[0])
        a.append(columns[1])
        x.append(columns[3])
    assert len(times) > 1000

    # second period: A rises at 1.5 us and falls at 2.0 us
    a_rise = crossing(times, a, 0.30, True, 1.45e-6)
    a_fall = crossing(times, a, 0.30, False, 1.95e-6)
    x_rise = crossing(times, x, 0.60, True, a_rise)
    x_fall = crossing(times, x, 0.60, False, a_fall)
    return (x_rise - a_rise) * 1e9, (x_fall - a_fall) * 1e9


def test_delays_against_waveforms(conventional_runner, own_deck, monkeypatch, tmp_path):
    monkeypatch.setattr(conventional_runner, "build", tmp_path / "build")
    second = tmp_path / "second"
    second.mkdir()

    # the two ngspice runs side by side, one thread each
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        ours = pool.submit(second_delays, own_deck, second)
        figures = conventional_runner.delays("tt", conventional_runner.resized({}), "schematic")
        rise, fall = ours.result()

    assert 0 < rise < fall
    assert figures["rise_delay_ns"] == pytest.approx(rise, rel=TOLERANCE)
    assert figures["fall_delay_ns"] == pytest.approx(fall, rel=TOLERANCE)
    # the check must be able to tell the edges apart
    assert figures["rise_delay_ns"] != pytest.approx(fall, rel=TOLERANCE)
