import math

import pytest

from odepix_meas.gain import choose_code, compression_pct, drift_pct, predicted_gains, stage_gain
from odepix_meas.ngspice import at_temperature
from odepix_meas.wave import MeasureError


def test_stage_gain_known_taps():
    assert stage_gain(0) == pytest.approx(62 / 35)
    assert stage_gain(4) == pytest.approx(2.0)
    assert stage_gain(7) == pytest.approx(62 / 28)


def test_nominal_stays_at_code_four():
    assert choose_code(10.0, 4, 10.0) == (4, pytest.approx(10.0))


def test_low_gain_moves_up_and_high_gain_down():
    # 9.0 at code 4 is 9.96 at code 7; 11.0 at code 4 is 10.0 at code 1
    code, gain = choose_code(9.0, 4, 10.0)
    assert code == 7 and gain == pytest.approx(9.0 * 31 / 28)
    code, gain = choose_code(11.0, 4, 10.0)
    assert code == 1 and gain == pytest.approx(11.0 * 31 / 34)


def test_measured_at_another_code():
    gains = predicted_gains(10.0, 6)
    assert gains[6] == pytest.approx(10.0)
    assert gains[4] == pytest.approx(10.0 * 29 / 31)


@pytest.mark.parametrize("measured, code", [(0.0, 4), (-10.0, 4), (math.nan, 4), (10.0, 8), (10.0, -1)])
def test_garbled_fails(measured, code):
    with pytest.raises(MeasureError):
        predicted_gains(measured, code)


def test_drift_known_answer_and_sign():
    assert drift_pct(9.9, 10.0) == pytest.approx(-1.0)
    assert drift_pct(10.0, 9.9) == pytest.approx(100 * (10.0 / 9.9 - 1))
    assert drift_pct(10.0, 10.0) == 0.0


@pytest.mark.parametrize("gain, reference", [(0.0, 10.0), (10.0, 0.0), (-9.0, 10.0), (math.nan, 10.0)])
def test_drift_garbled_fails(gain, reference):
    with pytest.raises(MeasureError):
        drift_pct(gain, reference)


def test_header_at_temperature():
    header = ".lib models.lib mos_ss\n.option seed=1\n.temp 85\n.param vdd=3.0\n"
    moved = at_temperature(header, 27)
    assert ".temp 27\n" in moved and ".temp 85" not in moved
    assert moved.replace(".temp 27", ".temp 85") == header


@pytest.mark.parametrize("header", [".lib models.lib mos_ss\n", ".temp 85\n.temp -20\n"])
def test_header_without_one_temperature_fails(header):
    with pytest.raises(MeasureError):
        at_temperature(header, 27)


def test_compression_known_answer_and_order():
    # 8.65 mV/fC at 80 fC against 9.47 at 10 fC is 8.66 % short
    assert compression_pct(8.65, 9.47) == pytest.approx(100 * (8.65 / 9.47 - 1))
    assert compression_pct(8.65, 9.47) < 0 < compression_pct(9.47, 8.65)
    assert compression_pct(10.0, 10.0) == 0.0


@pytest.mark.parametrize("full_scale, small", [(0.0, 10.0), (10.0, -1.0), (math.nan, 10.0)])
def test_compression_garbled_fails(full_scale, small):
    with pytest.raises(MeasureError):
        compression_pct(full_scale, small)
