import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

CASES = os.path.join(ROOT, "tests", "cases")


def crrc3(time, start, tau, peak):
    """CR-RC^3 step response with its peak scaled to peak, at start + 3 tau."""
    x = np.clip((time - start) / tau, 0, None)
    return peak * (x / 3) ** 3 * np.exp(3 - x)


@pytest.fixture
def cases():
    return CASES
