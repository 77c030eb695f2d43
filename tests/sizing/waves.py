"""Output waveforms written by hand for the sweep's cases.

X sits at its DC level and, after each input edge, ramps to the other rail in 1 ns
once its delay has passed. A delay of None leaves X where it is for that edge.
"""

FIRST_EDGE = 50e-9
HALF = 500e-9
RAMP = 1e-9


def points(vdd, start_high, delays_ns, extra=()):
    """[(time, X)] for the given delay of each edge, with extra points merged in by time."""
    level = vdd if start_high else 0.0
    found = [(0.0, level)]
    for index, delay in enumerate(delays_ns):
        edge = FIRST_EDGE + index * HALF
        rising = (index % 2 == 0) != start_high
        target = vdd if rising else 0.0
        if delay is not None:
            begin = edge + 50e-12 + delay * 1e-9 - RAMP / 2
            found += [(begin, level), (begin + RAMP, target)]
            level = target
        found.append((edge + HALF - 0.1e-9, level))
    found.append((FIRST_EDGE + len(delays_ns) * HALF, level))
    return sorted(found + list(extra))


def text(vdd, start_high, delays_ns, extra=(), inner=()):
    """A wrdata file of X, with inner columns of fixed values where given."""
    return "".join(" ".join(f"{value:.9e}" for value in (time, x, *inner)) + "\n"
                   for time, x in points(vdd, start_high, delays_ns, extra))


def series(vdd, start_high, delays_ns, extra=()):
    found = points(vdd, start_high, delays_ns, extra)
    return [time for time, _ in found], [x for _, x in found]
