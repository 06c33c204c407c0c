"""Power-up time: when the output baseline last leaves VBL +- 2 mV."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from odepix_meas.post import run, run_data  # noqa: E402
from odepix_meas.wave import MeasureError, mean_over, recovery_time  # noqa: E402

BAND = 2e-3
STEP_WINDOW = 50e-6


def release_time(time, rst_n):
    high = np.flatnonzero(rst_n > rst_n.max() / 2)
    if not len(high) or high[0] == 0 or time[high[0]] > time[-1] - 2 * STEP_WINDOW:
        raise MeasureError("RST_N does not rise inside the run")
    return time[high[0]]


def main():
    wave = run_data("powerup.dat")
    time = wave.time
    out = wave["v(xchan.out)"]
    settled_vbl = float(wave["v(vbl)"][-1])
    print(f"in_final_v = {wave['v(in)'][-1]:.4f}")
    print(f"baseline_minus_vbl_mv = {(out[-1] - settled_vbl) * 1e3:.3f}")
    print(f"powerup_ms = {recovery_time(time, out, settled_vbl, 0.0, time[-1], BAND) * 1e3:.3f}")

    # IN AND VREF1, EACH AGAINST ITS OWN FINAL LEVEL
    for name, node in (("in", "v(in)"), ("vref1", "v(xchan.vref1)")):
        value = wave[node]
        print(f"{name}_settle_ms = {recovery_time(time, value, float(value[-1]), 0.0, time[-1], BAND) * 1e3:.3f}")

    # RST_N RELEASE
    # The baseline holder leaves its fast-settle mode here, so OUT's step shows the handover.
    release = release_time(time, wave["v(rst_n)"])
    before = mean_over(time, out, release - STEP_WINDOW, release)
    after = mean_over(time, out, release + STEP_WINDOW, release + 2 * STEP_WINDOW)
    print(f"release_ms = {release * 1e3:.3f}")
    print(f"release_step_mv = {(after - before) * 1e3:.3f}")


if __name__ == "__main__":
    run(main, "powerup_post")
