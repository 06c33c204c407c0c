"""Plot ENC against temperature for the datasheet from one enc bench run swept in temperature:
python3 doc/plot_enc_temperature.py RUN PNG, where RUN is the folder of
`signoff sim signoff/odepix.toml enc --corner tt --at temp=-20,27,85 --out RUN`."""

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BANDS = (("enc_e", "10 Hz to 1 GHz"), ("enc_mid_e", "30 kHz to 1 MHz"), ("enc_low_e", "below 30 kHz"), ("enc_high_e", "above 1 MHz"))


def read(folder):
    points = {}
    for log in glob.glob(os.path.join(folder, "spec", "enc", "*", "post.log")):
        temperature = re.search(r"_temp_(-?[0-9.]+)$", os.path.dirname(log))
        if not temperature:
            raise SystemExit(f"{log}: no temperature in the run's name")
        with open(log) as handle:
            figures = dict(re.findall(r"^(enc\w*_e) = ([0-9.]+)$", handle.read(), flags=re.M))
        if not all(name in figures for name, _ in BANDS):
            raise SystemExit(f"{log}: an ENC figure is missing")
        points[float(temperature.group(1))] = {name: float(value) for name, value in figures.items()}
    if len(points) < 2:
        raise SystemExit(f"{folder}: fewer than two temperatures")
    return dict(sorted(points.items()))


def main(folder, target):
    points = read(folder)
    temperatures = list(points)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for name, label in BANDS:
        axis.plot(temperatures, [points[t][name] for t in temperatures], marker="o", lw=1.5 if name == "enc_e" else 1, label=label)
    axis.axhline(250, color="red", lw=0.8, ls="--", label="limit at 85 C")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("ENC (e rms)")
    axis.set_ylim(0, 270)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(0.02, 0.45))
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
