"""Equivalent noise charge from a .noise spectrum and a transient peak."""

import numpy as np

from .wave import MeasureError

ELECTRON = 1.602176634e-19


def integrated_noise(frequency, density):
    """Mean-square output noise (V^2) from a one-sided power density in V^2/Hz,
    integrated by the trapezoid rule over the frequencies given."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise MeasureError("frequency and density must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("noise data that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    if np.any(density < 0):
        raise MeasureError("a negative noise density")
    return float(np.trapezoid(density, frequency))


def peak_per_electron(peak, charge):
    """Output peak (V) per electron, from a transient of known charge (C)."""
    electrons = abs(charge) / ELECTRON
    if not np.isfinite(peak) or electrons == 0 or not np.isfinite(electrons):
        raise MeasureError(f"cannot scale a peak of {peak!r} V by a charge of {charge!r} C")
    return abs(peak) / electrons


def enc(mean_square, per_electron):
    """ENC in electrons rms."""
    if mean_square < 0 or not np.isfinite(mean_square):
        raise MeasureError(f"mean-square noise of {mean_square!r}")
    if per_electron <= 0 or not np.isfinite(per_electron):
        raise MeasureError(f"peak per electron of {per_electron!r}")
    return float(np.sqrt(mean_square) / per_electron)
