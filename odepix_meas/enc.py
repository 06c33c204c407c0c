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


def band_power(frequency, density, low, high):
    """Mean-square noise (V^2) of a density (V/rtHz) between two frequencies, by the
    trapezoid rule on the squared density, with the ends interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    slack = 1e-9 * frequency[-1]
    if not frequency[0] - slack <= low < high <= frequency[-1] + slack:
        raise MeasureError(f"band {low:g} to {high:g} Hz outside the data, {frequency[0]:g} to {frequency[-1]:g} Hz")
    power = np.asarray(density, dtype=float) ** 2
    low, high = max(low, frequency[0]), min(high, frequency[-1])
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    return integrated_noise(grid, np.interp(grid, frequency, power))


def device_spectra(signals):
    """Each device's output noise density from an ngspice noise1 plot. A device's own
    vector is onoise_DEVICE; its sources, onoise_DEVICE_SOURCE, are dropped so that
    nothing is counted twice, and so is the total, onoise_spectrum."""
    names = [name for name in signals if name.startswith("onoise_") and name != "onoise_spectrum" and "#" not in name]
    devices = {
        name[len("onoise_"):]: signals[name]
        for name in names
        if not any(name.startswith(other + "_") for other in names if other != name)
    }
    if not devices:
        raise MeasureError("no device noise in the plot")
    return devices


def largest(contributions, count):
    """The count largest contributions as (name, value) pairs, largest first; equal
    values are ordered by name."""
    if count < 1 or len(contributions) < count:
        raise MeasureError(f"{len(contributions)} contributions, {count} asked for")
    return sorted(contributions.items(), key=lambda item: (-item[1], item[0]))[:count]


# BLOCKS OF THE CHANNEL
# Instance names under the channel (xchan) and the block each one belongs to. The baseline
# holder sits inside the shaper, so it is looked for first.
BLOCKS = (
    ("blh", (".xshaper.xcore.xblh.", ".xshaper.xblh.")),
    ("shaper", (".xshaper.",)),
    ("csa", (".xcsa.",)),
    ("bias", (".xbias.",)),
    ("detectors", (".xpdp.", ".xpdn.")),
    ("discriminators", (".xdiscp.", ".xdiscn.")),
    ("level_shifters", (".xls",)),
)
LEAKAGE_GENERATOR = "rshot"


def block_of(device):
    """The block of a device named as in ngspice's noise plot (n.xchan.xcsa.x89.nsg13_hv_pmos,
    r.xchan.xbias.xcdec.r1), 'leakage' for the detector leakage's generator, 'rig' for the
    rest of the testbench."""
    name = device.lower()
    if name == LEAKAGE_GENERATOR:
        return "leakage"
    if ".xchan." not in f".{name}":
        return "rig"
    inside = name[name.index("xchan.") - 1:]
    for block, markers in BLOCKS:
        if any(marker in inside for marker in markers):
            return block
    raise MeasureError(f"device {device!r} belongs to no block of the channel")


def by_block(contributions):
    """Contributions (device: mean-square noise) summed by block; every block is listed."""
    totals = {block: 0.0 for block, _ in BLOCKS}
    totals.update(leakage=0.0, rig=0.0)
    for device, power in contributions.items():
        totals[block_of(device)] += power
    return totals
