import os

import numpy as np
import pytest

from conftest import crrc3
from odepix_meas.wave import MeasureError, crossings, extremum, mean_over, read_wrdata, recovery_time, require_settled, value_at, read_raw


def test_read_good(cases):
    wave = read_wrdata(os.path.join(cases, "wrdata_good.txt"))
    assert list(wave.time) == [0.0, 1e-9, 2e-9, 3e-9]
    assert list(wave["v(b)"]) == [0.0, 0.5, 1.0, 1.5]
    with pytest.raises(MeasureError):
        wave["v(c)"]


@pytest.mark.parametrize("name", ["wrdata_short_row.txt", "wrdata_text.txt", "wrdata_empty.txt", "missing.txt"])
def test_read_garbled_fails(cases, name):
    with pytest.raises(MeasureError):
        read_wrdata(os.path.join(cases, name))


def test_extremum_of_a_crrc3_pulse():
    time = np.arange(0, 5e-6, 10e-9)
    pulse = 1.65 + crrc3(time, 1e-6, 333e-9, 0.2)
    when, value = extremum(time, pulse, 0, 5e-6, 1)
    assert abs(when - (1e-6 + 999e-9)) < 2e-9
    assert abs(value - 1.85) < 20e-6


def test_extremum_polarity_picks_the_other_lobe():
    time = np.arange(0, 4e-6, 5e-9)
    wave = crrc3(time, 0, 333e-9, 0.1) - crrc3(time, 300e-9, 333e-9, 0.1)
    high_time, high = extremum(time, wave, 0, 4e-6, 1)
    low_time, low = extremum(time, wave, 0, 4e-6, -1)
    assert high > 0 > low
    assert high_time < low_time
    with pytest.raises(MeasureError):
        extremum(time, wave, 0, 4e-6, 0)


def test_crossings_by_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert crossings(time, value, 1.0, 1) == [0.5, 2.5]
    assert crossings(time, value, 1.0, -1) == [1.5, 3.5]


def test_value_and_mean():
    time = np.linspace(0, 1, 101)
    ramp = 2 * time
    assert value_at(time, ramp, 0.25) == pytest.approx(0.5)
    assert mean_over(time, ramp, 0, 1) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        value_at(time, ramp, 2.0)
    with pytest.raises(MeasureError):
        mean_over(time, ramp, 2.0, 3.0)


def test_recovery_time():
    time = np.linspace(0, 50e-6, 50001)
    out = 1.65 + 0.9 * np.exp(-np.clip(time - 2e-6, 0, None) / 3e-6) * (time >= 2e-6)
    # 0.9 exp(-t/3us) falls to 8 mV at 3 us x ln(112.5) = 14.17 us
    assert recovery_time(time, out, 1.65, 2e-6, 40e-6, 8e-3) == pytest.approx(14.17e-6, abs=0.02e-6)
    with pytest.raises(MeasureError):
        recovery_time(time, out, 1.65, 2e-6, 10e-6, 8e-3)
    with pytest.raises(MeasureError):
        recovery_time(time, np.full_like(time, 1.65), 1.65, 2e-6, 40e-6, 8e-3)


def test_require_settled():
    time = np.linspace(0, 1e-6, 101)
    flat = np.full_like(time, 1.65) + 0.2e-3 * np.sin(time * 1e7)
    assert require_settled(time, flat, 0, 1e-6, 1e-3, "OUT") < 1e-3
    drifting = 1.65 + 40e-3 * time / 1e-6
    with pytest.raises(MeasureError):
        require_settled(time, drifting, 0, 1e-6, 1e-3, "OUT")
    with pytest.raises(MeasureError):
        require_settled(time, flat, 2e-6, 3e-6, 1e-3, "OUT")


def raw_bytes(flags="real", names=("frequency", "onoise_spectrum"), points=3, drop=0):
    lines = ["Title: t", f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{number}\t{name}\tvoltage" for number, name in enumerate(names)]
    data = np.arange(points * len(names), dtype="<f8").tobytes()
    return ("\n".join(lines) + "\nBinary:\n").encode() + data[: len(data) - drop]


def test_read_raw_known_values(tmp_path):
    path = tmp_path / "plot.raw"
    path.write_bytes(raw_bytes(names=("frequency", "a b", "c", "c")))
    wave = read_raw(path)
    assert list(wave.time) == [0, 4, 8]
    assert list(wave["a b"]) == [1, 5, 9]
    assert list(wave["c"]) == [2, 6, 10] and list(wave["c#2"]) == [3, 7, 11]


@pytest.mark.parametrize("content", [raw_bytes(drop=8), raw_bytes(flags="complex"), b"Title: t\nValues:\n", raw_bytes(points=1)])
def test_read_raw_garbled_fails(tmp_path, content):
    path = tmp_path / "plot.raw"
    path.write_bytes(content)
    with pytest.raises(MeasureError):
        read_raw(path)


def test_read_raw_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "none.raw")
