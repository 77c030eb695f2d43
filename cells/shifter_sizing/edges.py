"""The judgement of a shifter's output waveform, edge by edge.

The decks drive A with a 1 MHz square wave whose first edge comes 50 ns after the
DC point, and write X with wrdata. Each half period after an input edge is a window
in which X must cross VDD/2 exactly once, in the input's sense, and be past 10% or
90% of VDD 1 ns before the next edge. The delay of an edge runs from A's 50% point
to X's crossing of VDD/2.
"""

import dataclasses
import pathlib
import re

FIRST_EDGE = 50e-9
HALF_PERIOD = 500e-9
RAMP = 100e-12
READ_BEFORE = 1e-9
LOW, HIGH = 0.1, 0.9

# A steady-state run fails when the delay of either sense in its last period exceeds
# the delay two periods earlier by more than this. It is 0.2% of the half period.
SETTLED_NS = 1.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Failed(Exception):
    pass


@dataclasses.dataclass
class Edge:
    rising: bool
    converts: bool
    delay_ns: float | None
    why: str = ""
    crossings: int = 1


@dataclasses.dataclass
class Run:
    """The edges of one transient from a DC point."""
    start_high: bool
    holds_dc: bool
    edges: list
    least_inner: float | None = None

    @property
    def converts(self):
        return self.holds_dc and all(edge.converts for edge in self.edges)

    def delays(self, rising):
        return [edge.delay_ns for edge in self.edges if edge.rising is rising]

    def growth_ns(self, rising):
        """How much the delay of one sense grew over the last two periods."""
        delays = self.delays(rising)
        if len(delays) < 3 or None in delays[-3:]:
            return None
        return delays[-1] - delays[-3]

    @property
    def settled(self):
        growths = [self.growth_ns(rising) for rising in (True, False)]
        return None not in growths and max(growths) <= SETTLED_NS

    @property
    def steady(self):
        """Every edge converts and the delay has settled."""
        return self.converts and self.settled

    def first_failure(self):
        if not self.holds_dc:
            return "X is not at its level before the first edge"
        for index, edge in enumerate(self.edges):
            if not edge.converts:
                return f"edge {index + 1} ({'rising' if edge.rising else 'falling'}): {edge.why}"
        return ""


def read_waves(path, series):
    """Time and the given number of series from a wrdata file written with wr_singlescale."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise Failed(f"cannot read {path}: {error.strerror}")
    times, values = [], [[] for _ in range(series)]
    for line in lines:
        fields = line.split()
        if len(fields) != series + 1 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise Failed(f"{path}: cannot read the line {line!r}")
        numbers = [float(field) for field in fields]
        if times and numbers[0] <= times[-1]:
            raise Failed(f"{path}: time does not increase at {line!r}")
        times.append(numbers[0])
        for column, number in zip(values, numbers[1:]):
            column.append(number)
    if len(times) < 2:
        raise Failed(f"{path} holds {len(times)} points")
    return times, values


def level_at(times, values, when):
    """The value at a time, linear between points."""
    for i in range(1, len(times)):
        if times[i] >= when:
            span = times[i] - times[i - 1]
            return values[i - 1] + (values[i] - values[i - 1]) * (when - times[i - 1]) / span
    raise Failed(f"the waveform ends at {times[-1]:.4g} s, before {when:.4g} s")


def crossings(times, values, level, begin, end):
    """[(time, rising)] of each crossing of level in (begin, end]."""
    found = []
    for i in range(1, len(times)):
        if times[i] <= begin:
            continue
        if times[i - 1] > end:
            break
        before, now = values[i - 1], values[i]
        if (before < level) != (now < level):
            when = times[i - 1] + (level - before) / (now - before) * (times[i] - times[i - 1])
            if begin < when <= end:
                found.append((when, now > before))
    return found


def judge(times, x, vdd, start_high, count):
    """The Run of a transient whose A starts high or low at DC and then makes count edges."""
    half = vdd / 2
    end = FIRST_EDGE + count * HALF_PERIOD
    if times[-1] < end - READ_BEFORE:
        raise Failed(f"the waveform ends at {times[-1]:.4g} s, before the last read at {end - READ_BEFORE:.4g} s")

    # X keeps its DC level until the first edge.
    dc = x[0]
    holds = (dc >= HIGH * vdd if start_high else dc <= LOW * vdd) and not crossings(times, x, half, -1.0, FIRST_EDGE)

    edges = []
    for index in range(count):
        edge_time = FIRST_EDGE + index * HALF_PERIOD
        rising = (index % 2 == 0) != start_high
        level = level_at(times, x, edge_time + HALF_PERIOD - READ_BEFORE)
        passes = crossings(times, x, half, edge_time, edge_time + HALF_PERIOD)

        delay = None
        if len(passes) == 1 and passes[0][1] is rising:
            delay = (passes[0][0] - edge_time - RAMP / 2) * 1e9
        reached = level >= HIGH * vdd if rising else level <= LOW * vdd
        if len(passes) != 1:
            why = f"X crosses VDD/2 {len(passes)} times"
        elif passes[0][1] is not rising:
            why = "X crosses VDD/2 in the wrong sense"
        elif not reached:
            why = f"X is at {level / vdd:.3f} of VDD 1 ns before the next edge"
        else:
            why = ""
        edges.append(Edge(rising, not why, delay, why, len(passes)))
    return Run(start_high, holds, edges)
