import math

import numpy as np
import pytest

from conftest import crrc3
from odepix_meas.peaking import UNSCALED, arrival_time, choose_code, predicted_peaks, string_resistance
from odepix_meas.wave import MeasureError, extremum


def test_string_known_codes():
    assert string_resistance(0) == pytest.approx(111.0)
    assert string_resistance(5) == pytest.approx(166.6)
    assert string_resistance(10) == pytest.approx(222.3)
    assert string_resistance(15) == pytest.approx(277.9)


def test_string_follows_the_nominal_scale():
    # each code scales the time constants by (10 + code) / 15 within 1 %
    for code in range(16):
        assert string_resistance(code) / string_resistance(5) == pytest.approx((10 + code) / 15, rel=0.01)


def test_nominal_stays_at_code_five():
    assert choose_code(1000e-9, 5, 1e-6) == (5, pytest.approx(1000e-9))


def test_fast_and_slow_parts():
    # 731.6 ns at code 5 (ff, 27 C): 160 + 571.6 x 244.5 / 166.6 = 998.9 ns at code 12
    code, peak = choose_code(731.6e-9, 5, 1e-6)
    assert code == 12 and peak == pytest.approx(998.9e-9, abs=0.1e-9)
    # 1472 ns at code 5: 160 + 1312 x 111 / 166.6 = 1034.1 ns at code 0
    code, peak = choose_code(1472e-9, 5, 1e-6)
    assert code == 0 and peak == pytest.approx(1034.1e-9, abs=0.1e-9)


def test_measured_at_another_code():
    peaks = predicted_peaks(900e-9, 12)
    assert peaks[12] == pytest.approx(900e-9)
    assert peaks[5] == pytest.approx(UNSCALED + (900e-9 - UNSCALED) * 166.6 / 244.5)


@pytest.mark.parametrize("measured", [500e-9, 2000e-9])
def test_factor_two_fails(measured):
    # half or twice the nominal peak is beyond the code range, so the calibration fails
    with pytest.raises(MeasureError):
        choose_code(measured, 5, 1e-6)


@pytest.mark.parametrize(
    "measured, code",
    [(math.nan, 5), (0.0, 5), (-1e-6, 5), (None, 5), ("1e-6", 5), (1.0, 5), (1e-6, 16), (1e-6, -1), (1e-6, 5.0), (1e-6, True)],
)
def test_garbled_fails(measured, code):
    with pytest.raises(MeasureError):
        choose_code(measured, code, 1e-6)


def ramp_current(time, start, width, charge):
    return np.where((time >= start) & (time <= start + width), charge / width, 0.0)


def test_arrival_is_the_middle_of_the_edge():
    time = np.arange(0, 2e-6, 0.5e-9)
    current = ramp_current(time, 1e-6, 5e-9, -10e-15)
    assert arrival_time(time, current, 0.9e-6, 1.1e-6) == pytest.approx(1.0025e-6, abs=0.3e-9)


def test_peak_time_of_a_known_pulse():
    # a CR-RC^3 of 333.3 ns peaks 1000 ns after its start, whichever the sign
    time = np.arange(0, 5e-6, 5e-9)
    current = ramp_current(time, 1e-6, 5e-9, 10e-15)
    arrival = arrival_time(time, current, 0.9e-6, 1.1e-6)
    for polarity in (1, -1):
        out = 1.65 + polarity * crrc3(time, arrival, 1e-6 / 3, 0.1)
        peak_time, _ = extremum(time, out, 1e-6, time[-1], polarity)
        assert (peak_time - arrival) == pytest.approx(1000e-9, abs=1e-9)


def test_no_charge_fails():
    time = np.arange(0, 2e-6, 1e-9)
    with pytest.raises(MeasureError):
        arrival_time(time, np.zeros_like(time), 0.9e-6, 1.1e-6)
    with pytest.raises(MeasureError):
        arrival_time(time, ramp_current(time, 1e-6, 5e-9, 1e-15), 3e-6, 4e-6)
