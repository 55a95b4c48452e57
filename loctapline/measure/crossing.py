import math

import numpy as np

from loctapline.measure.inputs import waveform

EDGES = ("rising", "falling", "either")


def crossings(t, v, level, edge="rising", after=None):
    """Every time at which v passes level in the given direction, interpolated linearly."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    if not math.isfinite(level):
        raise ValueError("level must be finite")
    t, v = waveform(t, v)

    # a sample sitting exactly on the level counts once, with the side it leaves to
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rising":
        index = index[rising]
    elif edge == "falling":
        index = index[~rising]

    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    if after is not None:
        times = times[times >= after]
    return [float(time) for time in times]


def crossing(t, v, level, edge="rising", after=None, which="first"):
    """One crossing time: the first or the last of those found; raises when there is none."""
    if which not in ("first", "last"):
        raise ValueError(f"which must be 'first' or 'last', not {which!r}")
    times = crossings(t, v, level, edge, after)
    if not times:
        where = "" if after is None else f" after {after:g}"
        raise ValueError(f"no {edge} crossing of {level:g}{where}")
    return times[0] if which == "first" else times[-1]


def worst(values, key=max):
    """The worst of several measurements; an empty or non-finite set is an error."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values to compare")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("values contain NaN or infinite entries")
    return key(values)


def bisect_switch(decide, early, late, steps):
    """The point between early and late where decide() changes, after a fixed count of halvings.

    decide(x) returns a bool and must differ between early and late. The midpoint of the last
    bracket is returned, so the error is at most (late - early) / 2**(steps + 1).
    """
    if not (math.isfinite(early) and math.isfinite(late)) or not early < late:
        raise ValueError(f"need finite early < late, got {early!r} and {late!r}")
    if int(steps) != steps or steps < 1:
        raise ValueError(f"steps must be a positive integer, got {steps!r}")
    at_early = bool(decide(early))
    at_late = bool(decide(late))
    if at_early == at_late:
        raise ValueError(f"decision is {at_early} at both ends [{early:g}, {late:g}]")

    for _ in range(int(steps)):
        middle = 0.5 * (early + late)
        if bool(decide(middle)) == at_early:
            early = middle
        else:
            late = middle
    return 0.5 * (early + late)


def steps_for(span, resolution):
    """Halvings that bring a bracket of span within +-resolution at its midpoint."""
    if not (span > 0 and resolution > 0):
        raise ValueError("span and resolution must be positive")
    return max(1, math.ceil(math.log2(span / resolution)) - 1)
