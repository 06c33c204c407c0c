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


def worst_offset(offsets):
    """The largest offset in magnitude, with its sign, from a mapping of case to
    offset. Returns the case and the offset. Of two equal magnitudes the
    positive one wins, and of equal values the case that sorts first, so the
    choice never depends on the order of the mapping."""
    if not offsets:
        raise MeasureError("no offsets to compare")
    for case, value in offsets.items():
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{case}: no finite offset ({value!r})")
    cases = sorted(offsets, key=str)
    case = max(cases, key=lambda case: (abs(offsets[case]), offsets[case]))
    return case, offsets[case]


RHIGH_TC = -2300e-6    # per kelvin, the kit's typical rhigh


def check_temperatures(resistance, reference):
    """Relative change of a witness rhigh from the reference temperature to each
    other temperature of a run, from a mapping of temperature (C) to
    resistance. Each change must be within 30 % of what rhigh's coefficient
    gives, which shows that the simulator really ran at that temperature."""
    if reference not in resistance or len(resistance) < 2:
        raise MeasureError(f"need the witness at {reference} C and at another temperature, have {sorted(resistance)}")
    for temp, value in resistance.items():
        if value is None or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"witness at {temp} C: no positive resistance ({value!r})")
    changes = {}
    for temp, value in resistance.items():
        if temp == reference:
            continue
        change = value / resistance[reference] - 1
        expected = RHIGH_TC * (temp - reference)
        if abs(change - expected) > 0.3 * abs(expected):
            raise MeasureError(f"witness moved {change:+.2%} from {reference} to {temp} C, rhigh should move {expected:+.2%}")
        changes[temp] = change
    return changes
