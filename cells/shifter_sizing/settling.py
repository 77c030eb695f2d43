"""The settling rule of the static and island_off benches.

A state is reached by a transient and then left alone. It is judged 1 ms after its
origin, and again once it has settled, when X and every storage node move less than
0.5% of VDD over the last doubling of the time, 10 ms after the origin at least. A
node that still moves over the doubling that ends at 1.024 s fails the run.
"""

import dataclasses

import edges

Failed = edges.Failed

# Sample times after the origin: 1, 2, 4 ... 1024 ms
FIRST_SAMPLE = 1e-3
DOUBLINGS = 10
SAMPLES = [FIRST_SAMPLE * 2 ** index for index in range(DOUBLINGS + 1)]
SETTLE_FROM = 10e-3
MOVE = 0.005

# Breakpoints hold ngspice's time step to about an eighth of the time since the
# origin. With the step left to its error control alone, X of daxlate_lsh_1 at tt
# read 0.29 V 1 ms after the island went off, against 0.54 V with a 1 us step.
BREAKS_PER_DECADE = 20
FIRST_BREAK = 1e-6


def breakpoints(origin):
    """Times at which the decks' clock source has a corner: the samples, and a
    geometric series from 1 us after the origin to the last sample."""
    found = set(SAMPLES)
    index = 0
    while FIRST_BREAK * 10 ** (index / BREAKS_PER_DECADE) < SAMPLES[-1]:
        found.add(FIRST_BREAK * 10 ** (index / BREAKS_PER_DECADE))
        index += 1
    return [origin + time for time in sorted(found)]


def clock_source(origin):
    """A deck line for a 0 V source whose corners are the breakpoints."""
    return "vclock clock 0 pwl(0 0 " + " ".join(f"{time:.9g} 0" for time in breakpoints(origin)) + ")\n"


@dataclasses.dataclass
class Settled:
    """The columns of one run at 1 ms after the origin and once settled, and at a
    time before the origin where one is asked for."""
    first: dict
    settled: dict
    settled_s: float
    moves: list
    before: dict | None = None


def span(times, values, begin, end):
    """The range of values over [begin, end], with both ends read between points."""
    inside = [value for time, value in zip(times, values) if begin < time < end]
    ends = [edges.level_at(times, values, begin), edges.level_at(times, values, end)]
    found = inside + ends
    return max(found) - min(found)


def judge(times, columns, vdd, origin, moving, before=None):
    """Settled of a run whose columns map a name to its values at times. The names in
    moving are the nodes that must settle, and before is a time, in s from the start
    of the run, at which the columns are read too."""
    if times[-1] < origin + SAMPLES[-1]:
        raise Failed(f"the run ends at {times[-1]:.6g} s, before the last sample at {origin + SAMPLES[-1]:.6g} s")

    def at(when):
        return {name: edges.level_at(times, values, origin + when) for name, values in columns.items()}

    moves = []
    for last, now in zip(SAMPLES, SAMPLES[1:]):
        largest = max(((span(times, columns[name], origin + last, origin + now), name) for name in moving))
        moves.append((now, *largest))
        if now >= SETTLE_FROM and largest[0] < MOVE * vdd:
            return Settled(at(FIRST_SAMPLE), at(now), now, moves, None if before is None else at(before - origin))
    now, moved, name = moves[-1]
    raise Failed(f"{name} still moves {moved * 1e3:.3g} mV over the doubling to {now * 1e3:.0f} ms, "
                 f"against {MOVE * vdd * 1e3:.3g} mV")
