import numpy as np
import pytest

from conftest import crrc3
from odepix_meas.kick import analyse_reset_kick, largest_excursion
from odepix_meas.wave import MeasureError, Waveforms

VBL = 1.65
VDDD = 1.2
STROBE = 10e-6


def bump(time, when, size, width=20e-9):
    """A triangle of the given height that peaks at when."""
    return size * np.clip(1 - np.abs(time - when) / width, 0, None)


def test_bump_size_sign_and_time():
    time = np.arange(0, 12e-6, 2e-9)
    out = VBL + bump(time, STROBE + 100e-9, 5e-3)
    when, size = largest_excursion(time, out, STROBE)
    assert size == pytest.approx(5e-3, rel=1e-6)
    assert when == pytest.approx(STROBE + 100e-9, abs=3e-9)
    out = VBL + bump(time, STROBE + 100e-9, -8e-3)
    assert largest_excursion(time, out, STROBE)[1] == pytest.approx(-8e-3, rel=1e-6)


def test_larger_of_two_excursions_in_either_order():
    time = np.arange(0, 12e-6, 2e-9)
    first = VBL + bump(time, STROBE + 50e-9, 4e-3) + bump(time, STROBE + 300e-9, -6e-3)
    assert largest_excursion(time, first, STROBE)[1] == pytest.approx(-6e-3, rel=1e-6)
    second = VBL + bump(time, STROBE + 50e-9, -4e-3) + bump(time, STROBE + 300e-9, 6e-3)
    assert largest_excursion(time, second, STROBE)[1] == pytest.approx(6e-3, rel=1e-6)


def test_trend_before_the_strobe_is_not_a_kick():
    # 2 mV/us of drift would read as 3 mV over the span without the fitted line
    time = np.arange(0, 12e-6, 2e-9)
    out = VBL + 2e3 * (time - STROBE) * 1e-3
    assert abs(largest_excursion(time, out, STROBE)[1]) < 1e-6
    out = out + bump(time, STROBE + 1e-6, 3e-3)
    assert largest_excursion(time, out, STROBE)[1] == pytest.approx(3e-3, rel=1e-3)


def test_windows_outside_the_data_fail():
    time = np.arange(0, 11e-6, 2e-9)
    with pytest.raises(MeasureError):
        largest_excursion(time, np.full_like(time, VBL), STROBE)
    with pytest.raises(MeasureError):
        largest_excursion(time, np.full_like(time, VBL), 0.5e-6)


def rig(polarity=1, kick=-5e-3, late_flag=None, flag=True, other_armed=True):
    """A held 80 fC lobe of the given polarity at 2 us, a strobe at 10 us and a
    kick on OUT 60 ns after it."""
    time = np.arange(0, 11.6e-6, 2e-9)
    out = VBL + polarity * crrc3(time, 2e-6, 333e-9, 0.8) + bump(time, STROBE + 60e-9, kick)
    high = lambda start, stop: VDDD * ((time >= start) & (time < stop))
    held = high(3.2e-6, STROBE + 75e-9) if flag else np.zeros_like(time)
    quiet = np.zeros_like(time)
    own, other = ("p", "n") if polarity > 0 else ("n", "p")
    signals = {
        "v(xchan.out)": out,
        "v(strobe)": high(STROBE, STROBE + 100e-9),
        "v(vddd)": np.full_like(time, VDDD),
        f"v(flag{own})": held,
        f"v(flag{other})": quiet if late_flag is None else high(late_flag, late_flag + 200e-9),
        f"v(hold{own})": np.full_like(time, VBL + polarity * 0.8),
        f"v(hold{other})": np.full_like(time, VBL),
        f"v(rst{own})": high(STROBE + 75e-9, STROBE + 200e-9),
        f"v(rst{other})": quiet if other_armed else high(0, 12e-6),
        f"v(ph2{own})": held,
        f"v(ph2{other})": quiet,
    }
    return Waveforms(time, signals)


IDLE = (1.5e-6, 1.95e-6)


@pytest.mark.parametrize("polarity", [1, -1])
def test_held_lobe_and_kick(polarity):
    result = analyse_reset_kick(rig(polarity), polarity, VDDD / 2, IDLE)
    assert result.kick == pytest.approx(-5e-3, rel=1e-3)
    assert result.kick_time == pytest.approx(60e-9, abs=3e-9)
    assert result.held == pytest.approx(polarity * 0.8, rel=1e-3)
    assert result.false_flags == 0


def test_flag_after_the_strobe_is_counted():
    result = analyse_reset_kick(rig(late_flag=10.4e-6), 1, VDDD / 2, IDLE)
    assert result.false_flags == 1


def test_run_that_did_not_set_up_the_case_fails():
    with pytest.raises(MeasureError):
        analyse_reset_kick(rig(flag=False), 1, VDDD / 2, IDLE)
    with pytest.raises(MeasureError):
        analyse_reset_kick(rig(late_flag=5e-6), 1, VDDD / 2, IDLE)
    with pytest.raises(MeasureError):
        analyse_reset_kick(rig(other_armed=False), 1, VDDD / 2, IDLE)
    with pytest.raises(MeasureError):
        analyse_reset_kick(rig(polarity=1), -1, VDDD / 2, IDLE)


def test_missing_signal_fails():
    wave = rig()
    del wave.signals["v(xchan.out)"]
    with pytest.raises(MeasureError):
        analyse_reset_kick(wave, 1, VDDD / 2, IDLE)
