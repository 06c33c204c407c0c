import math

import numpy as np
import pytest

from odepix_meas.enc import ELECTRON, band_power, device_spectra, enc, integrated_noise, largest, peak_per_electron
from odepix_meas.wave import MeasureError


def test_white_band():
    frequency = np.linspace(1e3, 1e6, 2001)
    assert integrated_noise(frequency, np.full_like(frequency, 4e-16)) == pytest.approx(4e-16 * (1e6 - 1e3))


def test_first_order_low_pass():
    # S0 / (1 + (f/fc)^2) integrates to S0 pi fc / 2 from zero to infinity
    fc = 1e5
    frequency = np.concatenate(([0.0], np.logspace(0, 11, 20001)))
    density = 1e-14 / (1 + (frequency / fc) ** 2)
    assert integrated_noise(frequency, density) == pytest.approx(1e-14 * math.pi * fc / 2, rel=1e-3)


def test_enc_known_answer():
    # 10 mV/fC is 1.602 uV per electron; 400 uV rms is then 249.7 e
    per_electron = peak_per_electron(0.010, 1e-15)
    assert per_electron == pytest.approx(10e-3 * ELECTRON / 1e-15)
    assert enc(400e-6 ** 2, per_electron) == pytest.approx(400e-6 / (1.602176634e-6), rel=1e-9)
    assert enc((2 * 400e-6) ** 2, per_electron) == pytest.approx(2 * enc(400e-6 ** 2, per_electron))
    # the sign of the charge or the peak does not matter
    assert peak_per_electron(-0.010, -1e-15) == per_electron


@pytest.mark.parametrize(
    "frequency, density",
    [
        ([1.0], [1.0]),
        ([1.0, 2.0], [1.0]),
        ([2.0, 1.0], [1.0, 1.0]),
        ([1.0, 2.0], [1.0, math.nan]),
        ([1.0, 2.0], [1.0, -1.0]),
    ],
)
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(MeasureError):
        integrated_noise(frequency, density)


def test_garbled_scale_fails():
    with pytest.raises(MeasureError):
        peak_per_electron(0.01, 0.0)
    with pytest.raises(MeasureError):
        enc(-1.0, 1e-6)
    with pytest.raises(MeasureError):
        enc(1e-8, 0.0)


def test_band_power_white_and_edges():
    frequency = np.logspace(1, 9, 161)
    density = np.full_like(frequency, 10e-9)
    assert band_power(frequency, density, 30e3, 1e6) == pytest.approx(1e-16 * (1e6 - 30e3), rel=1e-9)
    assert band_power(frequency, density, 10, 1e9) == pytest.approx(1e-16 * (1e9 - 10), rel=1e-9)
    # twice the density is four times the power
    assert band_power(frequency, 2 * density, 30e3, 1e6) == pytest.approx(4e-16 * (1e6 - 30e3), rel=1e-9)


def test_band_power_outside_the_data_fails():
    frequency = np.logspace(1, 9, 161)
    with pytest.raises(MeasureError):
        band_power(frequency, np.ones_like(frequency), 1.0, 1e3)
    with pytest.raises(MeasureError):
        band_power(frequency, np.ones_like(frequency), 1e6, 1e3)


def test_device_spectra_drops_sources_and_total():
    ones = np.ones(3)
    signals = {
        "frequency": ones, "inoise_spectrum": ones, "onoise_spectrum": 5 * ones,
        "onoise_m1": 2 * ones, "onoise_m1_flicker": ones, "onoise_m1_flicker#2": ones,
        "onoise_r2": 3 * ones, "onoise_r2_body thermal noise": 3 * ones,
    }
    devices = device_spectra(signals)
    assert sorted(devices) == ["m1", "r2"]
    assert devices["r2"][0] == 3


def test_device_spectra_empty_fails():
    with pytest.raises(MeasureError):
        device_spectra({"onoise_spectrum": np.ones(3)})


@pytest.mark.parametrize("order", [1, -1])
def test_largest_in_both_orders(order):
    contributions = dict(list({"a": 1.0, "b": 3.0, "c": 2.0}.items())[::order])
    assert largest(contributions, 2) == [("b", 3.0), ("c", 2.0)]
    with pytest.raises(MeasureError):
        largest(contributions, 4)
