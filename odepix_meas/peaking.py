"""Peaking-time code from one measurement: the switched R2 string of the shaper's first stage."""

import math

import numpy as np

from .search import nearest_code
from .wave import MeasureError

# R2 string, kOhm: the base, then the segments that ptrim0 to ptrim3 put in series
BASE_KOHM = 111.0
SEGMENTS_KOHM = (11.1, 22.3, 44.5, 89.0)
CODES = range(16)

# The CSA's rise and the amplifiers' own poles add about 160 ns that the code does not scale.
# Code sweeps of the channel gave 172 ns at tt and 151 ns at ff, 27 C.
UNSCALED = 160e-9       # s
TOLERANCE = 0.1         # of the target


def string_resistance(code):
    """R2 at a PTRIM code, kOhm. The code scales the T capacitor, C4 and C3 with it,
    so every shaper time constant follows this resistance."""
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise MeasureError(f"peaking-time code {code!r} outside 0 to 15")
    return BASE_KOHM + sum(segment for bit, segment in enumerate(SEGMENTS_KOHM) if code >> bit & 1)


def predicted_peaks(measured, code):
    """Peak time (s) at every code, from the peak time measured at one code."""
    if isinstance(measured, bool) or not isinstance(measured, (int, float)) or not math.isfinite(measured):
        raise MeasureError(f"measured peak time of {measured!r}")
    if not 2 * UNSCALED < measured < 10e-6:
        raise MeasureError(f"measured peak time of {measured:g} s is not a shaper's")
    scaled = measured - UNSCALED
    return {other: UNSCALED + scaled * string_resistance(other) / string_resistance(code) for other in CODES}


def choose_code(measured, code, target):
    """The code whose predicted peak time lies nearest the target, and that peak time.
    A part that no code brings within the tolerance fails the calibration."""
    peaks = predicted_peaks(measured, code)
    chosen = nearest_code(peaks, target)
    if abs(peaks[chosen] / target - 1) > TOLERANCE:
        raise MeasureError(f"no peaking-time code within {TOLERANCE:.0%} of {target:g} s (best {peaks[chosen]:g} s at code {chosen})")
    return chosen, peaks[chosen]


def arrival_time(time, current, start, stop):
    """Time at which half of the charge delivered through Ctest in [start, stop] has
    arrived, which is the middle of the test-pulse edge."""
    selected = (time >= start) & (time <= stop)
    if np.count_nonzero(selected) < 3:
        raise MeasureError("no samples in the arrival window")
    t = time[selected]
    running = np.concatenate(([0.0], np.cumsum(np.diff(t) * 0.5 * (current[selected][1:] + current[selected][:-1]))))
    total = running[np.argmax(np.abs(running))]
    if total == 0:
        raise MeasureError("no charge delivered in the arrival window")
    half = np.flatnonzero(running / total >= 0.5)[0]
    if half == 0:
        return float(t[0])
    fraction = (0.5 * total - running[half - 1]) / (running[half] - running[half - 1])
    return float(t[half - 1] + fraction * (t[half] - t[half - 1]))
