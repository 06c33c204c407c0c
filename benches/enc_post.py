"""ENC of the enc bench: output noise over the peak per electron, its share in each band
and the largest device contributions."""

import os
import re
import sys

sys.path.insert(0, os.getcwd())

from odepix_meas.post import run, run_data  # noqa: E402
from odepix_meas.chain import delivered_charge, step_edges  # noqa: E402
from odepix_meas.enc import band_power, block_of, by_block, device_spectra, enc, largest, peak_per_electron  # noqa: E402
from odepix_meas.wave import MeasureError, extremum, mean_over, read_raw, require_settled  # noqa: E402

LOW, HIGH = 10.0, 1e9                  # integration limits, Hz
BANDS = {"low": (LOW, 30e3), "mid": (30e3, 1e6), "high": (1e6, HIGH)}
SETTLE = 1e-3                          # OUT before the test pulse, V
TOP = 5


def main():
    noise = read_raw(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "enc_noise.raw"))
    frequency = noise.time
    mean_square = band_power(frequency, noise["onoise_spectrum"], LOW, HIGH)

    tran = run_data("enc_tran.dat")
    steps = step_edges(tran.time, tran["v(tp_source)"], 1e5)
    if len(steps) != 1:
        raise MeasureError(f"{len(steps)} test-pulse steps, one expected")
    start = steps[0][0]
    out = tran["v(xchan.out)"]
    require_settled(tran.time, out, start - 5e-6, start, SETTLE, "OUT")
    baseline = mean_over(tran.time, out, start - 0.5e-6, start)
    _, peak = extremum(tran.time, out, start, tran.time[-1], 1)
    charge = delivered_charge(tran.time, tran["v(qtp)"], start - 0.1e-6, tran.time[-1])
    per_electron = peak_per_electron(peak - baseline, charge)

    print(f"noise_uv = {mean_square**0.5 * 1e6:.2f}")
    print(f"uv_per_electron = {per_electron * 1e6:.5f}")
    print(f"enc_e = {enc(mean_square, per_electron):.1f}")
    for name, (low, high) in BANDS.items():
        power = band_power(frequency, noise["onoise_spectrum"], low, high)
        print(f"enc_{name}_e = {enc(power, per_electron):.1f}")
        print(f"share_{name}_pct = {power / mean_square * 100:.1f}")
    spectra = device_spectra(noise.signals)
    devices = {name: band_power(frequency, density, LOW, HIGH) for name, density in spectra.items()}
    for rank, (device, power) in enumerate(largest(devices, TOP), 1):
        print(f"top{rank}_{label(device)}_e = {enc(power, per_electron):.1f}")

    # BLOCKS
    # Each block's ENC over the whole band and in each band, then its largest devices.
    in_band = {name: by_block({device: band_power(frequency, density, low, high) for device, density in spectra.items()})
               for name, (low, high) in BANDS.items()}
    for block, power in by_block(devices).items():
        print(f"block_{block}_e = {enc(power, per_electron):.1f}")
        for name in BANDS:
            print(f"block_{block}_{name}_e = {enc(in_band[name][block], per_electron):.1f}")
        members = {device: power for device, power in devices.items() if block_of(device) == block}
        for rank, (device, power) in enumerate(largest(members, min(TOP, len(members))) if members else [], 1):
            print(f"{block}_top{rank}_{label(device)}_e = {enc(power, per_electron):.1f}")


def label(device):
    """A device's name as part of a figure's name: n.xchan.xcsa.x89.nsg13_hv_pmos is xcsa_x89.
    The shaper's core level is dropped."""
    name = re.sub(r"^[nr]\.xchan\.", "", device.lower()).replace("xshaper.xcore.", "xshaper.")
    name = re.sub(r"\.(nsg13_hv_[np]mos|nr1|r1)$", "", name)
    return re.sub(r"[^a-z0-9]+", "_", name).strip("_")


if __name__ == "__main__":
    run(main, "enc_post")
