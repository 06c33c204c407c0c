import math

import numpy as np
import pytest

from odepix_meas.search import (
    check_temperatures,
    gain_code_search,
    nearest_code,
    trim_search,
    trip_point,
    worst_offset,
)
from odepix_meas.wave import MeasureError


def test_trim_known_answer():
    # trip = threshold + 7.3 mV + (code - 16) x 2 mV: code 12 leaves -0.7 mV
    trips = {code: 1.665 + 7.3e-3 + (code - 16) * 2e-3 for code in range(32)}
    code, residual = trim_search(trips, 1.665)
    assert code == 12
    assert residual == pytest.approx(-0.7e-3, abs=1e-9)


def test_trim_sign_of_the_step():
    # the same offset with the DAC running the other way picks the mirror code
    trips = {code: 1.665 + 7.3e-3 - (code - 16) * 2e-3 for code in range(32)}
    code, residual = trim_search(trips, 1.665)
    assert code == 20
    assert residual == pytest.approx(-0.7e-3, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_in_both_orders(order):
    values = {3: 10.6, 4: 9.7, 5: 9.2}
    shuffled = dict(list(values.items())[::order])
    assert nearest_code(shuffled, 10.0) == 4
    values = {3: 9.7, 4: 10.6, 5: 11.2}
    shuffled = dict(list(values.items())[::order])
    assert nearest_code(shuffled, 10.0) == 3


def test_tie_goes_to_the_middle():
    assert nearest_code({0: 9.0, 4: 11.0}, 10.0) == 0
    assert nearest_code({4: 11.0, 0: 9.0}, 10.0) == 0
    assert nearest_code({3: 9.0, 4: 11.0, 7: 30.0}, 10.0) == 4


def test_gain_code_search():
    gains = {code: 10.0 * (1 + 0.035 * (code - 4)) / 1.08 for code in range(8)}
    code, gain = gain_code_search(gains, 10.0)
    assert code == 6
    assert gain == pytest.approx(10.0 * 1.07 / 1.08)


@pytest.mark.parametrize("values", [{}, {1: math.nan}, {1: None}, {-1: 3.0}, {"a": 3.0}])
def test_garbled_fails(values):
    with pytest.raises(MeasureError):
        nearest_code(values, 1.0)


def test_trip_point_edges():
    sweep = np.linspace(1.6, 1.7, 101)
    rising = np.where(sweep > 1.6523, 1.2, 0.0)
    assert trip_point(sweep, rising, 0.6, 1) == pytest.approx(1.6525, abs=1e-3)
    with pytest.raises(MeasureError):
        trip_point(sweep, rising, 0.6, -1)
    twice = np.where(((sweep > 1.62) & (sweep < 1.64)) | (sweep > 1.66), 1.2, 0.0)
    with pytest.raises(MeasureError):
        trip_point(sweep, twice, 0.6, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_offset_in_both_orders(order):
    offsets = {("p", 27): 0.4e-3, ("p", 85): 1.3e-3, ("n", -20): -1.7e-3, ("n", 27): -0.2e-3}
    shuffled = dict(list(offsets.items())[::order])
    assert worst_offset(shuffled) == (("n", -20), -1.7e-3)
    offsets[("p", 85)] = 1.9e-3
    shuffled = dict(list(offsets.items())[::order])
    assert worst_offset(shuffled) == (("p", 85), 1.9e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_offset_tie(order):
    offsets = dict(list({("n", 85): -1.0e-3, ("p", -20): 1.0e-3}.items())[::order])
    assert worst_offset(offsets) == (("p", -20), 1.0e-3)
    offsets = dict(list({("n", 85): 0.5e-3, ("p", -20): 0.5e-3}.items())[::order])
    assert worst_offset(offsets) == (("n", 85), 0.5e-3)


@pytest.mark.parametrize("offsets", [{}, {"a": math.nan}, {"a": None}, {"a": "1.0"}, {"a": 1e-3, "b": math.inf}, {"a": True}])
def test_worst_offset_garbled_fails(offsets):
    with pytest.raises(MeasureError):
        worst_offset(offsets)


def test_temperature_witness():
    # rhigh of 0.5 um x 4.6 um as simulated at -20, 27 and 85 C
    changes = check_temperatures({27: 15216.05, -20: 16931.49, 85: 13293.72}, 27)
    assert changes[-20] == pytest.approx(0.1127, abs=1e-4)
    assert changes[85] == pytest.approx(-0.1263, abs=1e-4)
    assert 27 not in changes


@pytest.mark.parametrize(
    "resistance",
    [
        {27: 15216.05, -20: 15216.05, 85: 15216.05},    # temperature ignored
        {27: 15216.05, -20: 13293.72, 85: 16931.49},    # hot and cold swapped
        {27: 15216.05, 85: 14500.0},                    # half the coefficient
        {-20: 16931.49, 85: 13293.72},                  # no reference
        {27: 15216.05},
        {27: 15216.05, 85: math.nan},
        {27: 0.0, 85: 13293.72},
    ],
)
def test_temperature_witness_fails(resistance):
    with pytest.raises(MeasureError):
        check_temperatures(resistance, 27)
