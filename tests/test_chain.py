import numpy as np
import pytest

from conftest import crrc3
from odepix_meas.chain import analyse_chain, delivered_charge, step_edges
from odepix_meas.hold import allowance, measure_lobe
from odepix_meas.wave import MeasureError, Waveforms

VBL = 1.65
VDDD = 1.2
TAU = 333e-9


def edge(time, when, high=VDDD):
    return np.where(time >= when, high, 0.0)


def rig(flag_delays=(80e-9, 80e-9, 80e-9), held_errors=(0.0, 0.0, 0.0), stray_flagn=None):
    """A synthetic chain run: a collected pulse at 3 us and a bipolar
    transient at 10.5 us, strobes at 9.4 and 17.4 us."""
    time = np.arange(0, 17.8e-6, 5e-9)
    tp = np.full_like(time, 1.65)
    tp[time >= 3e-6] -= 0.1
    tp[time >= 10.5e-6] -= 0.1
    tp[time >= 10.8e-6] += 0.1
    current = np.zeros_like(time)
    charge = np.zeros_like(time)
    for when, sign in ((3e-6, -1), (10.5e-6, -1), (10.8e-6, 1)):
        current[(time >= when) & (time < when + 5e-9)] += sign * 20e-15 / 5e-9
        charge += sign * 20e-15 * np.clip((time - when) / 5e-9, 0, 1)
    shaper = VBL + crrc3(time, 3e-6, TAU, 0.2)
    shaper += crrc3(time, 10.5e-6, TAU, 0.2) - crrc3(time, 10.8e-6, TAU, 0.2)

    peaks = [(1, 3e-6 + 3 * TAU)]
    window = (time > 10.5e-6) & (time < 13e-6)
    peaks.append((1, time[window][np.argmax(shaper[window])]))
    peaks.append((-1, time[window][np.argmin(shaper[window])]))

    flagp = np.zeros_like(time)
    flagn = np.zeros_like(time)
    holdp = np.full_like(time, VBL - 0.03)
    holdn = np.full_like(time, VBL + 0.03)
    for (polarity, peak_time), delay, error, strobe in zip(peaks, flag_delays, held_errors, (9.4e-6, 17.4e-6, 17.4e-6)):
        peak_value = np.interp(peak_time, time, shaper)
        flag = (time >= peak_time + delay) & (time < strobe + 50e-9)
        if polarity > 0:
            flagp = np.maximum(flagp, VDDD * flag)
            holdp = np.where(flag, peak_value + error, holdp)
        else:
            flagn = np.maximum(flagn, VDDD * flag)
            holdn = np.where(flag, peak_value + error, holdn)
    if stray_flagn is not None:
        flagn = np.maximum(flagn, VDDD * ((time >= stray_flagn) & (time < stray_flagn + 200e-9)))
    strobe = edge(time, 9.4e-6) - edge(time, 9.5e-6) + edge(time, 17.4e-6) - edge(time, 17.5e-6)
    signals = {
        "v(tp_source)": tp,
        "i(vsense)": current,
        "v(qtp)": charge,
        "v(xchan.out)": shaper,
        "v(vbl)": np.full_like(time, VBL),
        "v(holdp)": holdp,
        "v(holdn)": holdn,
        "v(flagp)": flagp,
        "v(flagn)": flagn,
        "v(strobe)": strobe,
        "v(vdd)": np.full_like(time, 3.3),
        "i(vdd)": np.full_like(time, -800e-6),
        "v(vddin)": np.full_like(time, 3.3),
        "i(vddin)": np.full_like(time, -250e-6),
        "v(vddd)": np.full_like(time, VDDD),
        "i(vddd)": np.full_like(time, -10e-6),
    }
    return Waveforms(time, signals)


EXPECTED = [[1], [1, -1]]
IDLE = (1.5e-6, 2.95e-6)


def test_good_run_counts_three_lobes():
    result = analyse_chain(rig(), EXPECTED, VDDD / 2, IDLE)
    assert result.lobes_ok == 3
    assert result.false_flags == 0
    assert result.power == pytest.approx(3.3 * 800e-6 + 3.3 * 250e-6 + VDDD * 10e-6)
    first = result.events[0]
    assert abs(first.charge) == pytest.approx(20e-15, rel=1e-6)
    assert first.lobes[0].flag_delay == pytest.approx(80e-9, abs=6e-9)
    second = result.events[1]
    assert second.lobes[0].peak > 0 > second.lobes[1].peak


def test_flag_before_the_peak_fails_its_lobe():
    result = analyse_chain(rig(flag_delays=(80e-9, -30e-9, 80e-9)), EXPECTED, VDDD / 2, IDLE)
    assert result.lobes_ok == 2
    assert not result.events[1].lobes[0].ok


def test_late_flag_fails_its_lobe():
    result = analyse_chain(rig(flag_delays=(80e-9, 80e-9, 560e-9)), EXPECTED, VDDD / 2, IDLE)
    assert result.lobes_ok == 2
    assert not result.events[1].lobes[1].ok


def test_hold_error_against_the_allowance():
    # 2 mV on the 200 mV lobe is exactly the allowance; twice that fails
    result = analyse_chain(rig(held_errors=(1.9e-3, 0.0, 0.0)), EXPECTED, VDDD / 2, IDLE)
    assert result.lobes_ok == 3
    result = analyse_chain(rig(held_errors=(3.8e-3, 0.0, -1.5e-3)), EXPECTED, VDDD / 2, IDLE)
    assert result.lobes_ok == 1
    assert result.events[0].lobes[0].hold_error_relative == pytest.approx(1.9, rel=0.01)


def test_stray_flag_spoils_its_event():
    result = analyse_chain(rig(stray_flagn=5e-6), EXPECTED, VDDD / 2, IDLE)
    assert result.false_flags == 1
    assert result.lobes_ok == 2
    assert not result.events[0].lobes[0].ok


def test_wrong_event_count_fails():
    with pytest.raises(MeasureError):
        analyse_chain(rig(), [[1]], VDDD / 2, IDLE)


def test_missing_signal_fails():
    wave = rig()
    del wave.signals["v(flagn)"]
    with pytest.raises(MeasureError):
        analyse_chain(wave, EXPECTED, VDDD / 2, IDLE)


def test_allowance_floor_and_fraction():
    assert allowance(0.02) == 1e-3
    assert allowance(-0.8) == pytest.approx(8e-3)


def test_lobe_without_flag():
    time = np.arange(0, 10e-6, 5e-9)
    shaper = VBL + crrc3(time, 1e-6, TAU, 0.1)
    lobe = measure_lobe(time, shaper, shaper, np.zeros_like(time), VBL, 1, 0, 5e-6, 0.6)
    assert lobe.flag_time is None
    assert not lobe.ok
    with pytest.raises(MeasureError):
        lobe.flag_delay


def test_step_edges_and_charge():
    time = np.linspace(0, 1e-6, 1001)
    value = np.where(time > 0.5e-6, 1.0, 0.0)
    assert step_edges(time, value, 1e6) == [(pytest.approx(0.5e-6, abs=2e-9), 1)]
    assert step_edges(time, -value, 1e6)[0][1] == -1
    running = 5e-15 + 1e-14 * np.clip((time - 0.2e-6) / 0.1e-6, 0, 1)
    assert delivered_charge(time, running, 0, 1e-6) == pytest.approx(1e-14, rel=1e-9)
    assert delivered_charge(time, -running, 0.25e-6, 1e-6) == pytest.approx(-0.5e-14, rel=1e-9)
    with pytest.raises(MeasureError):
        delivered_charge(time, running, 2e-6, 3e-6)


def test_hold_switch_kick_is_not_the_peak():
    time = np.arange(0, 10e-6, 5e-9)
    shaper = VBL + crrc3(time, 1e-6, TAU, 0.1)
    flag_time = 2e-6 + 150e-9
    kick = (time >= flag_time) & (time < flag_time + 20e-9)
    shaper = np.where(kick, shaper + 0.02, shaper)
    flag = VDDD * (time >= flag_time)
    hold = np.full_like(time, VBL + 0.1)
    lobe = measure_lobe(time, shaper, hold, flag, VBL, 1, 0.5e-6, 9e-6, VDDD / 2, [flag_time])
    assert lobe.peak == pytest.approx(0.1, abs=1e-4)
    assert lobe.flag_delay == pytest.approx(150e-9, abs=6e-9)
    # without the kick window the spike would be taken as the peak
    spiked = measure_lobe(time, shaper, hold, flag, VBL, 1, 0.5e-6, 9e-6, VDDD / 2)
    assert spiked.peak > 0.11
