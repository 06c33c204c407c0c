"""Code searches: the discriminator trim and the shaper gain code."""

import math

from .wave import MeasureError, crossings


def nearest_code(values, target):
    """The code whose measured value lies nearest the target, from a mapping
    of code to value. A tie goes to the code nearer the middle of the range,
    then to the lower code, so the choice never depends on the order of the
    mapping."""
    if not values:
        raise MeasureError("no codes measured")
    for code, value in values.items():
        if not isinstance(code, int) or code < 0:
            raise MeasureError(f"code {code!r} is not a non-negative integer")
        if value is None or not math.isfinite(value):
            raise MeasureError(f"code {code}: no finite value ({value!r})")
    middle = (min(values) + max(values)) / 2
    return min(values, key=lambda code: (abs(values[code] - target), abs(code - middle), code))


def trip_point(sweep, output, level, edge):
    """The input of a DC sweep at which the output crosses level in the given
    direction; exactly one such crossing must exist."""
    found = crossings(sweep, output, level, edge)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} crossings of {level:g} V where one was expected")
    return found[0]


def trim_search(trips, threshold):
    """Trim a discriminator: trips maps each code to its measured trip point
    (V); the chosen code is the one that lands nearest the threshold. Returns
    the code and its residual offset (V)."""
    code = nearest_code(trips, threshold)
    return code, trips[code] - threshold


def gain_code_search(gains, target):
    """Pick the gain code nearest the target gain. Returns the code and its gain."""
    code = nearest_code(gains, target)
    return code, gains[code]
