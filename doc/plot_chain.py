"""Plot a chain bench run for the datasheet: python3 doc/plot_chain.py RUN_FOLDER PNG."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, ".")

from odepix_meas.wave import read_wrdata  # noqa: E402


def main(folder, target):
    wave = read_wrdata(f"{folder}/chain.dat")
    time = wave.time * 1e6
    vbl = wave["v(vbl)"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=[3, 1])
    top.plot(time, (wave["v(xchan.out)"] - vbl) * 1e3, label="OUT - VBL", lw=1)
    top.plot(time, (wave["v(holdp)"] - vbl) * 1e3, label="HOLDP - VBL", lw=1)
    top.plot(time, (wave["v(holdn)"] - vbl) * 1e3, label="HOLDN - VBL", lw=1)
    top.set_ylabel("mV")
    top.set_ylim(-120, 260)
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(time, wave["v(flagp)"], label="FLAGP", lw=1)
    bottom.plot(time, wave["v(flagn)"], label="FLAGN", lw=1)
    bottom.plot(time, wave["v(strobe)"], label="STROBE", lw=1, ls=":")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", fontsize=8, ncol=3)
    bottom.grid(alpha=0.3)
    top.set_title("Chain bench, schematic, tt: 20 fC collected, then a 20 fC bipolar transient", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
