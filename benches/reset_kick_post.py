"""Figures of the reset_kick bench: OUT's disturbance at the strobe, false flags, and the
small lobe that the reset detector takes next."""

import os
import sys

sys.path.insert(0, os.getcwd())

from odepix_meas.kick import analyse_reset_kick  # noqa: E402
from odepix_meas.post import run, run_data  # noqa: E402
from odepix_meas.hold import print_held  # noqa: E402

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
    print(f"rearm_ns = {(result.rearm - result.strobe) * 1e9:.1f}")
    print(f"rearm_offset_mv = {result.rearm_offset * 1e3:.2f}")
    small = result.small
    print(f"small_peak_mv = {small.peak * 1e3:.3f}")
    print_held(small, "small_")


if __name__ == "__main__":
    run(main, "reset_kick_post")
