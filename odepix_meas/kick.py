"""Disturbance of the shared shaper output when a detector is reset by the strobe, and
the small lobe that the reset detector takes next."""

from dataclasses import dataclass

import numpy as np

from .chain import step_edges
from .hold import READ_DELAY, Lobe, flag_rises, measure_lobe
from .wave import MeasureError, crossings, value_at, window

TREND = 1e-6                # OUT's trend is fitted over this long before the strobe
SPAN = 1.5e-6               # and the disturbance searched over this long after it
LEAD = 0.5e-6               # OUT's level before the small lobe is taken over this long


def largest_excursion(time, value, when, lead=TREND, span=SPAN):
    """Time and signed size of value's largest departure from the straight line
    fitted over [when - lead, when], searched over [when, when + span]."""
    if when - lead < time[0] or when + span > time[-1]:
        raise MeasureError(f"the windows around {when:g} s leave the data ({time[0]:g} to {time[-1]:g} s)")
    before = window(time, when - lead, when)
    slope, offset = np.polyfit(time[before], value[before], 1)
    after = np.flatnonzero(window(time, when, when + span))
    residual = value[after] - (slope * time[after] + offset)
    index = int(np.argmax(np.abs(residual)))
    return float(time[after[index]]), float(residual[index])


@dataclass
class ResetKick:
    strobe: float
    kick: float             # V, signed
    kick_time: float        # s after the strobe
    held: float             # held lobe minus OUT's level before the event, V
    false_flags: int        # flags after the strobe other than the small lobe's own
    rearm: float            # end of the reset that the strobe started, s
    rearm_offset: float     # Ch minus OUT at that time, V
    small: Lobe             # the small lobe after the strobe


def analyse_reset_kick(wave, polarity, level, idle):
    """One large event held by the detector of the given polarity, one strobe while the
    other detector is armed, then one small event of the same polarity. level is the
    logic threshold; idle is a window before the first event that gives OUT's level."""
    if polarity not in (1, -1):
        raise MeasureError(f"polarity must be 1 or -1, not {polarity}")
    time = wave.time
    strobes = crossings(time, wave["v(strobe)"], level, 1)
    if len(strobes) != 1:
        raise MeasureError(f"{len(strobes)} strobes in the run, one expected")
    strobe = strobes[0]
    steps = [when for when, _ in step_edges(time, wave["v(tp_source)"], 1e6)]
    before = [when for when in steps if when < strobe]
    after = [when for when in steps if when > strobe]
    if len(before) != 1 or len(after) != 1:
        raise MeasureError(f"{len(before)} test steps before the strobe and {len(after)} after, one each expected")
    small_start = after[0]

    own, other = ("p", "n") if polarity > 0 else ("n", "p")
    held_rises = flag_rises(time, wave[f"v(flag{own})"], level, time[0], strobe)
    if len(held_rises) != 1:
        raise MeasureError(f"flag{own} rose {len(held_rises)} times before the strobe, once expected")
    if flag_rises(time, wave[f"v(flag{other})"], level, time[0], strobe):
        raise MeasureError(f"flag{other} rose before the strobe")
    if value_at(time, wave[f"v(rst{other})"], strobe) > level or value_at(time, wave[f"v(ph2{other})"], strobe) > level:
        raise MeasureError(f"the {other} detector is not armed at the strobe")

    out = wave["v(xchan.out)"]
    baseline = float(np.mean(out[window(time, *idle)]))
    held = value_at(time, wave[f"v(hold{own})"], strobe) - baseline
    if polarity * held <= 0:
        raise MeasureError(f"hold{own} holds {held * 1e3:.1f} mV, not a lobe of polarity {polarity}")
    kick_at, kick = largest_excursion(time, out, strobe)

    # RE-ARMING
    ends = [when for when in crossings(time, wave[f"v(rst{own})"], level, -1) if strobe < when < small_start]
    if not ends:
        raise MeasureError(f"rst{own} does not fall between the strobe and the small event")
    rearm = ends[0]
    rearm_offset = value_at(time, wave[f"v(xchan.xpd{own}.hold)"], rearm) - value_at(time, out, rearm)

    # SMALL LOBE
    stop = time[-1] - READ_DELAY
    if stop <= small_start:
        raise MeasureError("the run ends before the small lobe can be read")
    small_baseline = float(np.mean(out[window(time, small_start - LEAD, small_start)]))
    own_rises = flag_rises(time, wave[f"v(flag{own})"], level, strobe, time[-1])
    other_rises = flag_rises(time, wave[f"v(flag{other})"], level, strobe, time[-1])
    small = measure_lobe(time, out, wave[f"v(hold{own})"], wave[f"v(flag{own})"], small_baseline,
                         polarity, small_start, stop, level, own_rises + other_rises)
    claimed = 1 if small.flag_time is not None else 0
    late = len(own_rises) - claimed + len(other_rises)
    return ResetKick(strobe, kick, kick_at - strobe, held, late, rearm, rearm_offset, small)
