import math

import numpy as np
import pytest

from odepix_meas.search import gain_code_search, nearest_code, trim_search, trip_point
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
