"""Held amplitude against the shaper's own peak, and the peak-found flag."""

from dataclasses import dataclass

import numpy as np

from .wave import MeasureError, crossings, extremum, value_at

READ_DELAY = 5e-6           # held value is read this long after the flag
FLAG_WINDOW = 500e-9        # flag must rise within this of the true peak
KICK = (-5e-9, 60e-9)       # around a flag rise, the hold switch kicks OUT
ALLOWANCE_FLOOR = 1e-3      # V
ALLOWANCE_FRACTION = 0.01


def allowance(amplitude):
    """The larger of 1 mV and 1 % of the peak amplitude."""
    return max(ALLOWANCE_FLOOR, ALLOWANCE_FRACTION * abs(amplitude))


@dataclass
class Lobe:
    polarity: int
    peak_time: float
    peak: float             # shaper peak minus baseline, V
    flag_time: float | None
    held: float | None      # held value minus baseline, V
    spoiled: bool = False   # another flag rose during its event

    @property
    def hold_error(self):
        if self.held is None:
            raise MeasureError("no held value: the flag never rose")
        return self.held - self.peak

    @property
    def hold_error_relative(self):
        return abs(self.hold_error) / allowance(self.peak)

    @property
    def flag_delay(self):
        if self.flag_time is None:
            raise MeasureError("the flag never rose")
        return self.flag_time - self.peak_time

    @property
    def ok(self):
        if self.spoiled or self.flag_time is None or self.held is None:
            return False
        return 0.0 <= self.flag_delay <= FLAG_WINDOW and self.hold_error_relative <= 1.0


def measure_lobe(time, shaper, hold, flag, baseline, polarity, start, stop, flag_level, kicks=()):
    """One lobe: the shaper's extreme of the given polarity in [start, stop],
    the first flag rise after start, and the held value READ_DELAY after it.
    Samples within KICK of any time in kicks (flag rises of either detector,
    where a hold switch closes) are left out of the peak search."""
    quiet = np.ones_like(time, dtype=bool)
    for when in kicks:
        quiet &= ~((time >= when + KICK[0]) & (time <= when + KICK[1]))
    peak_time, peak_value = extremum(time[quiet], shaper[quiet], start, stop, polarity)
    rises = [when for when in crossings(time, flag, flag_level, 1) if start <= when <= stop + READ_DELAY]
    flag_time = rises[0] if rises else None
    held = None
    if flag_time is not None:
        held = value_at(time, hold, flag_time + READ_DELAY) - baseline
    return Lobe(polarity, peak_time, peak_value - baseline, flag_time, held)


def flag_rises(time, flag, level, start, stop):
    return [when for when in crossings(time, flag, level, 1) if start <= when <= stop]


def print_held(lobe, prefix=""):
    """Print a lobe's held value, its error against the peak and its flag delay, each figure
    name led by prefix. A lobe whose flag never rose fails."""
    if lobe.flag_time is None:
        raise MeasureError(f"{prefix or 'the '}lobe raised no flag")
    print(f"{prefix}held_mv = {lobe.held * 1e3:.3f}")
    print(f"{prefix}hold_err_mv = {lobe.hold_error * 1e3:.3f}")
    print(f"{prefix}hold_err_rel = {lobe.hold_error_relative:.4f}")
    print(f"{prefix}flag_delay_ns = {lobe.flag_delay * 1e9:.1f}")
