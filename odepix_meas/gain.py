"""Gain code from one measurement: the GTRIM taps of the shaper's last stage."""

from .search import gain_code_search
from .wave import MeasureError

STRING_UNITS = 62      # rhigh units from OUT down to VBL in the gain string
TAP_BASE = 35          # code k senses the node TAP_BASE - k units above VBL
CODES = range(8)


def stage_gain(code):
    """Non-inverting gain of the last shaper stage at a GTRIM code."""
    if code not in CODES:
        raise MeasureError(f"gain code {code!r} outside 0 to 7")
    return STRING_UNITS / (TAP_BASE - code)


def predicted_gains(measured, code):
    """Channel gain at every code, scaled from the gain measured at one code."""
    if not measured > 0:
        raise MeasureError(f"measured gain of {measured!r}")
    return {other: measured * stage_gain(other) / stage_gain(code) for other in CODES}


def choose_code(measured, code, target):
    """The code whose predicted gain lies nearest the target, and that gain."""
    return gain_code_search(predicted_gains(measured, code), target)


def drift_pct(gain, reference):
    """Drift of a gain from its value at the calibration temperature, in %."""
    if not (gain > 0 and reference > 0):
        raise MeasureError(f"gains of {gain!r} and {reference!r}")
    return (gain / reference - 1) * 100


def compression_pct(full_scale, small):
    """Held gain at full scale against the held gain at a small charge, in % (negative when
    the large pulse is held short)."""
    if not (full_scale > 0 and small > 0):
        raise MeasureError(f"gains of {full_scale!r} and {small!r}")
    return (full_scale / small - 1) * 100
