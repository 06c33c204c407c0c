"""Disturbance of the shared shaper output when a detector is reset by the strobe."""

from dataclasses import dataclass

import numpy as np

from .hold import flag_rises
from .wave import MeasureError, crossings, value_at, window

TREND = 1e-6                # OUT's trend is fitted over this long before the strobe
SPAN = 1.5e-6               # and the disturbance searched over this long after it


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
    false_flags: int


def analyse_reset_kick(wave, polarity, level, idle):
    """One event held by the detector of the given polarity, then one strobe while
    the other detector is armed. level is the logic threshold; idle is a window
    before the event that gives OUT's level."""
    if polarity not in (1, -1):
        raise MeasureError(f"polarity must be 1 or -1, not {polarity}")
    time = wave.time
    strobes = crossings(time, wave["v(strobe)"], level, 1)
    if len(strobes) != 1:
        raise MeasureError(f"{len(strobes)} strobes in the run, one expected")
    strobe = strobes[0]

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
    late = sum(len(flag_rises(time, wave[f"v(flag{side})"], level, strobe, time[-1])) for side in "pn")
    return ResetKick(strobe, kick, kick_at - strobe, held, late)
