"""Event-level analysis of a whole-channel transient."""

from dataclasses import dataclass, field

import numpy as np

from .hold import flag_rises, measure_lobe
from .wave import MeasureError, crossings, mean_over


@dataclass
class Event:
    start: float            # first test-pulse edge
    stop: float             # strobe that ends the event, or the end of the run
    charge: float           # largest |charge| delivered through Ctest in the event, C
    lobes: list = field(default_factory=list)


def edges(time, value, level):
    """Both-way crossings of a level, in time order, as (time, +1 or -1)."""
    marked = [(when, 1) for when in crossings(time, value, level, 1)]
    marked += [(when, -1) for when in crossings(time, value, level, -1)]
    return sorted(marked)


def step_edges(time, value, slope):
    """Start times and signs of the steps in a source waveform: runs of
    samples whose slope exceeds the given magnitude (V/s)."""
    if len(time) < 3:
        raise MeasureError("too few samples for edges")
    rate = np.diff(value) / np.diff(time)
    fast = np.abs(rate) > slope
    begins = np.flatnonzero(fast & ~np.concatenate(([False], fast[:-1])))
    return [(float(time[index]), int(np.sign(rate[index]))) for index in begins]


def delivered_charge(time, charge, start, stop):
    """Charge through Ctest since start, from the simulator's running integral
    v(qtp); its largest magnitude."""
    selected = (time >= start) & (time <= stop)
    if np.count_nonzero(selected) < 3:
        raise MeasureError("no samples in the event window")
    running = charge[selected] - np.interp(start, time, charge)
    return float(running[np.argmax(np.abs(running))])


def power(time, supplies, start, stop):
    """Mean power drawn from the supplies, given as (voltage, current) arrays
    with the current of an ngspice source (negative when it delivers)."""
    total = np.zeros_like(time)
    for voltage, current in supplies:
        total = total - voltage * current
    return mean_over(time, total, start, stop)


@dataclass
class ChainResult:
    events: list
    false_flags: int
    lobes_ok: int
    baseline_drift: float
    baseline_minus_vbl: float
    power: float


def analyse_chain(wave, expected, flag_level, idle):
    """Judge every lobe of a whole-channel run.

    expected holds one list of polarities per test-pulse event, in order, for
    example [[1], [1, -1]]. Events begin at test-pulse steps and end at the
    next strobe rise. idle is the (start, stop) window, after reset release and
    before the first event, over which baseline drift and power are taken."""
    time = wave.time
    tp_steps = step_edges(time, wave["v(tp_source)"], 1e6)
    strobes = crossings(time, wave["v(strobe)"], flag_level, 1)
    starts = []
    for when, _ in tp_steps:
        if not starts or when > (strobes_after(strobes, starts[-1]) or np.inf):
            starts.append(when)
    if len(starts) != len(expected):
        raise MeasureError(f"{len(starts)} events found in the test pulse, {len(expected)} expected")

    shaper = wave["v(xchan.out)"]
    vbl = wave["v(vbl)"]
    baseline = mean_over(time, shaper, idle[1] - 0.3e-6, idle[1])
    drift = float(np.interp(idle[1], time, shaper) - np.interp(idle[0], time, shaper))
    baseline_minus_vbl = baseline - mean_over(time, vbl, idle[1] - 0.3e-6, idle[1])

    detectors = {1: (wave["v(holdp)"], wave["v(flagp)"]), -1: (wave["v(holdn)"], wave["v(flagn)"])}
    rises = {polarity: flag_rises(time, flag, flag_level, time[0], time[-1]) for polarity, (_, flag) in detectors.items()}
    kicks = [when for times in rises.values() for when in times]
    events = []
    claimed = {1: [], -1: []}
    for start, polarities in zip(starts, expected):
        stop = strobes_after(strobes, start) or float(time[-1])
        charge = delivered_charge(time, wave["v(qtp)"], start, stop)
        event = Event(start, stop, charge)
        for polarity in polarities:
            hold, flag = detectors[polarity]
            lobe = measure_lobe(time, shaper, hold, flag, baseline, polarity, start, stop, flag_level, kicks)
            event.lobes.append(lobe)
            if lobe.flag_time is not None:
                claimed[polarity].append(lobe.flag_time)
        events.append(event)

    false_flags = 0
    for polarity, times in rises.items():
        for when in times:
            if not any(abs(when - mine) < 1e-12 for mine in claimed[polarity]):
                false_flags += 1
                for event in events:
                    if event.start <= when <= event.stop:
                        for lobe in event.lobes:
                            lobe.spoiled = True

    lobes_ok = sum(1 for event in events for lobe in event.lobes if lobe.ok)
    supplies = [(wave[f"v({name})"], wave[f"i({name})"]) for name in ("vdd", "vddin", "vddd")]
    return ChainResult(events, false_flags, lobes_ok, drift, baseline_minus_vbl, power(time, supplies, *idle))


def strobes_after(strobes, when):
    later = [rise for rise in strobes if rise > when]
    return later[0] if later else None
