import math

import numpy as np
import pytest

from odepix_meas.enc import ELECTRON, band_power, block_of, by_block, device_spectra, enc, integrated_noise, largest, peak_per_electron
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


@pytest.mark.parametrize(
    "device, block",
    [
        ("n.xchan.xcsa.x89.nsg13_hv_pmos", "csa"),
        ("r.xchan.xbias.xcdec.r1", "bias"),
        ("n.xchan.xshaper.xcore.xr2.nr1", "shaper"),
        ("n.xchan.xshaper.xcore.xblh.xm6.nsg13_hv_nmos", "blh"),
        ("n.xchan.xpdn.xboty.nsg13_hv_nmos", "detectors"),
        ("n.xchan.xpdp.xinp.nsg13_hv_pmos", "detectors"),
        ("n.xchan.xdiscn.xm1.nsg13_hv_nmos", "discriminators"),
        ("n.xchan.xlsfast.xny.nsg13_hv_nmos", "level_shifters"),
        ("rshot", "leakage"),
        ("rtp", "rig"),
        ("rvddin", "rig"),
    ],
)
def test_block_of_known_names(device, block):
    assert block_of(device) == block


def test_block_of_unknown_channel_device_fails():
    with pytest.raises(MeasureError):
        block_of("n.xchan.xmystery.xm1.nsg13_hv_nmos")


def test_by_block_sums_powers():
    totals = by_block({"n.xchan.xcsa.x1.nsg13_hv_pmos": 1.0, "n.xchan.xcsa.x2.nsg13_hv_nmos": 2.0,
                       "n.xchan.xshaper.xcore.xblh.xm1.nsg13_hv_pmos": 4.0, "n.xchan.xshaper.xcore.xa1.xm1.nsg13_hv_nmos": 8.0,
                       "rshot": 16.0})
    assert totals["csa"] == 3.0 and totals["blh"] == 4.0 and totals["shaper"] == 8.0 and totals["leakage"] == 16.0
    assert totals["bias"] == 0.0 and totals["rig"] == 0.0
    assert sum(totals.values()) == 31.0
