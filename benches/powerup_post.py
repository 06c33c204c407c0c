"""Power-up time: when the output baseline last leaves VBL +- 2 mV."""

import os
import sys

sys.path.insert(0, os.getcwd())

from odepix_meas.post import run, run_data  # noqa: E402
from odepix_meas.wave import recovery_time  # noqa: E402

BAND = 2e-3


def main():
    wave = run_data("powerup.dat")
    time = wave.time
    settled_vbl = float(wave["v(vbl)"][-1])
    print(f"in_final_v = {wave['v(in)'][-1]:.4f}")
    print(f"baseline_minus_vbl_mv = {(wave['v(xchan.out)'][-1] - settled_vbl) * 1e3:.3f}")
    print(f"powerup_ms = {recovery_time(time, wave['v(xchan.out)'], settled_vbl, 0.0, time[-1], BAND) * 1e3:.3f}")


if __name__ == "__main__":
    run(main, "powerup_post")
