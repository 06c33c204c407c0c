"""Plot an enc bench run for the datasheet: python3 doc/plot_enc.py RUN_FOLDER PNG."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, ".")

from odepix_meas.enc import band_power, device_spectra, largest  # noqa: E402
from odepix_meas.wave import read_raw  # noqa: E402


def main(folder, target):
    noise = read_raw(os.path.join(folder, "enc_noise.raw"))
    frequency = noise.time
    devices = device_spectra(noise.signals)
    powers = {name: band_power(frequency, density, frequency[0], frequency[-1]) for name, density in devices.items()}
    figure, axis = plt.subplots(figsize=(7, 4))
    axis.loglog(frequency, noise["onoise_spectrum"] * 1e9, color="black", lw=1.5, label="OUT, total")
    for name, _ in largest(powers, 4):
        axis.loglog(frequency, devices[name] * 1e9, lw=1, label=name.replace("n.xchan.", "").split(".n")[0])
    for edge in (30e3, 1e6):
        axis.axvline(edge, color="grey", lw=0.5, ls="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_ylim(bottom=np.min(noise["onoise_spectrum"]) * 1e9 / 3)
    axis.legend(fontsize=7)
    axis.grid(True, which="major", lw=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
