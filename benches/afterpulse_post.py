"""Baseline and amplitude of a 10 fC event that follows an 80 fC one by 300 us."""

import os
import sys

sys.path.insert(0, os.getcwd())

from odepix_meas.post import run, run_data  # noqa: E402
from odepix_meas.chain import step_edges  # noqa: E402
from odepix_meas.wave import MeasureError, extremum, mean_over  # noqa: E402


def main():
    wave = run_data("afterpulse.dat")
    steps = step_edges(wave.time, wave["v(tp_source)"], 1e5)
    if len(steps) != 2:
        raise MeasureError(f"{len(steps)} test-pulse steps, two expected")
    (large, _), (small, _) = steps
    time, out = wave.time, wave["v(xchan.out)"]
    vref1 = wave["v(xchan.vref1)"]
    before = mean_over(time, out, large - 1e-6, large)
    after = mean_over(time, out, small - 1e-6, small)
    _, peak = extremum(time, out, small, time[-1], 1)
    _, large_peak = extremum(time, out, large, large + 5e-6, 1)
    print(f"large_peak_mv = {(large_peak - before) * 1e3:.2f}")
    print(f"vref1_shift_mv = {(mean_over(time, vref1, small - 1e-6, small) - mean_over(time, vref1, large - 1e-6, large)) * 1e3:.3f}")
    print(f"shift_mv = {(after - before) * 1e3:.3f}")
    print(f"small_peak_mv = {(peak - before) * 1e3:.2f}")


if __name__ == "__main__":
    run(main, "afterpulse_post")
