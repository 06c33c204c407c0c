"""Figures of the reset_kick bench: OUT's disturbance at the strobe and late flags."""

import os
import sys

sys.path.insert(0, os.getcwd())

from odepix_meas.kick import analyse_reset_kick  # noqa: E402
from odepix_meas.post import run, run_data  # noqa: E402

IDLE = (1.5e-6, 1.95e-6)


def main():
    polarity = int(float(os.environ["SIGNOFF_POL"]))
    wave = run_data("reset_kick.dat")
    vddd = float(wave["v(vddd)"][0])
    result = analyse_reset_kick(wave, polarity, vddd / 2, IDLE)
    print(f"held_mv = {result.held * 1e3:.2f}")
    print(f"kick_mv = {result.kick * 1e3:.3f}")
    print(f"kick_ns = {result.kick_time * 1e9:.1f}")
    print(f"false_flags = {result.false_flags}")


if __name__ == "__main__":
    run(main, "reset_kick_post")
