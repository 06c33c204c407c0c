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


SMALL = 14e-6               # small test step, after the strobe
REARM = STROBE + 160e-9     # the strobe's reset ends


def rig(polarity=1, kick=-5e-3, late_flag=None, flag=True, other_armed=True, small_flag=0.15e-6,
        small_held=20.5e-3, early_flag=None, offset=-60e-3):
    """A held 80 fC lobe of the given polarity at 2 us, a strobe at 10 us and a kick on
    OUT 60 ns after it, then a 20 mV lobe from 14 us whose flag rises small_flag after its
    peak (none if None) and which is held at small_held. Ch sits offset from OUT when the
    strobe's reset ends."""
    time = np.arange(0, 21.2e-6, 2e-9)
    small_peak_time = SMALL + 1e-6
    out = (VBL + polarity * crrc3(time, 2e-6, 333e-9, 0.8) + bump(time, STROBE + 60e-9, kick)
           + polarity * crrc3(time, SMALL, 333e-9, 0.02))
    high = lambda start, stop: VDDD * ((time >= start) & (time < stop))
    held = high(3.2e-6, STROBE + 75e-9) if flag else np.zeros_like(time)
    quiet = np.zeros_like(time)
    own_flag = held.copy()
    hold = np.where(time < REARM, VBL + polarity * 0.8, VBL)
    if small_flag is not None:
        own_flag += high(small_peak_time + small_flag, time[-1] + 1)
        hold = np.where(time >= small_peak_time + small_flag, VBL + polarity * small_held, hold)
    if early_flag is not None:
        own_flag += high(early_flag, early_flag + 200e-9)
    step = 0.4 * np.clip((time - 2e-6) / 5e-9, 0, 1) + 0.01 * np.clip((time - SMALL) / 5e-9, 0, 1)
    ch = np.where(time < REARM - 20e-9, VBL + polarity * 0.8, VBL + offset)
    own, other = ("p", "n") if polarity > 0 else ("n", "p")
    signals = {
        "v(tp_source)": VBL - polarity * step,
        "v(xchan.out)": out,
        "v(strobe)": high(STROBE, STROBE + 100e-9),
        "v(vddd)": np.full_like(time, VDDD),
        f"v(flag{own})": own_flag,
        f"v(flag{other})": quiet if late_flag is None else high(late_flag, late_flag + 200e-9),
        f"v(hold{own})": hold,
        f"v(hold{other})": np.full_like(time, VBL),
        f"v(xchan.xpd{own}.hold)": ch,
        f"v(xchan.xpd{other}.hold)": np.full_like(time, VBL),
        f"v(rst{own})": high(STROBE + 75e-9, REARM),
        f"v(rst{other})": quiet if other_armed else high(0, 21e-6),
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


@pytest.mark.parametrize("polarity", [1, -1])
def test_small_lobe_after_the_strobe(polarity):
    result = analyse_reset_kick(rig(polarity), polarity, VDDD / 2, IDLE)
    small = result.small
    assert small.peak == pytest.approx(polarity * 20e-3, rel=1e-3)
    assert small.hold_error == pytest.approx(polarity * 0.5e-3, abs=0.02e-3)
    assert small.hold_error_relative == pytest.approx(0.5, abs=0.02)
    assert small.flag_delay == pytest.approx(150e-9, abs=3e-9)
    assert result.rearm == pytest.approx(REARM, abs=3e-9)
    assert result.rearm_offset == pytest.approx(-60e-3, abs=0.1e-3)


def test_small_lobe_held_short_and_flagged_late():
    # 2 mV short of a 20 mV lobe is twice the 1 mV allowance; a flag before the peak is negative
    result = analyse_reset_kick(rig(small_held=18e-3, small_flag=0.6e-6), 1, VDDD / 2, IDLE)
    assert result.small.hold_error_relative == pytest.approx(2.0, abs=0.05)
    assert result.small.flag_delay == pytest.approx(600e-9, abs=3e-9)
    assert not result.small.ok
    result = analyse_reset_kick(rig(small_flag=-0.2e-6), 1, VDDD / 2, IDLE)
    assert result.small.flag_delay == pytest.approx(-200e-9, abs=3e-9)
    assert not result.small.ok


def test_small_lobe_without_a_flag():
    result = analyse_reset_kick(rig(small_flag=None), 1, VDDD / 2, IDLE)
    assert result.small.flag_time is None
    assert result.false_flags == 0
    with pytest.raises(MeasureError):
        result.small.hold_error


def test_flag_after_the_strobe_is_counted():
    result = analyse_reset_kick(rig(late_flag=10.4e-6), 1, VDDD / 2, IDLE)
    assert result.false_flags == 1
    # the other detector's flag late in the run, and the own flag before the small lobe
    assert analyse_reset_kick(rig(late_flag=17e-6), 1, VDDD / 2, IDLE).false_flags == 1
    result = analyse_reset_kick(rig(early_flag=12e-6), 1, VDDD / 2, IDLE)
    assert result.false_flags == 1
    assert result.small.flag_delay == pytest.approx(150e-9, abs=3e-9)


def test_run_that_did_not_set_up_the_case_fails():
    with pytest.raises(MeasureError):
        analyse_reset_kick(rig(flag=False), 1, VDDD / 2, IDLE)
    with pytest.raises(MeasureError):
        analyse_reset_kick(rig(late_flag=5e-6), 1, VDDD / 2, IDLE)
    with pytest.raises(MeasureError):
        analyse_reset_kick(rig(other_armed=False), 1, VDDD / 2, IDLE)
    with pytest.raises(MeasureError):
        analyse_reset_kick(rig(polarity=1), -1, VDDD / 2, IDLE)


def test_run_without_the_small_step_fails():
    wave = rig()
    wave.signals["v(tp_source)"] = np.where(wave.time < SMALL, wave["v(tp_source)"], wave["v(tp_source)"][0] - 0.4)
    with pytest.raises(MeasureError):
        analyse_reset_kick(wave, 1, VDDD / 2, IDLE)


@pytest.mark.parametrize("name", ["v(xchan.out)", "v(xchan.xpdp.hold)", "v(rstp)", "v(tp_source)"])
def test_missing_signal_fails(name):
    wave = rig()
    del wave.signals[name]
    with pytest.raises(MeasureError):
        analyse_reset_kick(wave, 1, VDDD / 2, IDLE)
