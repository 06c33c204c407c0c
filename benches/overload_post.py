"""Baseline recovery after a 500 fC overload."""

import os
import sys

sys.path.insert(0, os.getcwd())

from odepix_meas.post import run, run_data  # noqa: E402
from odepix_meas.chain import step_edges  # noqa: E402
from odepix_meas.wave import MeasureError, extremum, mean_over, recovery_time  # noqa: E402

BAND = 8e-3             # 1 % of the 0.8 V full scale


def main():
    wave = run_data("overload.dat")
    steps = step_edges(wave.time, wave["v(tp_source)"], 1e6)
    if len(steps) != 2:
        raise MeasureError(f"{len(steps)} test-pulse steps, two expected")
    (overload, _), (probe, _) = steps
    out = wave["v(xchan.out)"]
    baseline = mean_over(wave.time, out, overload - 1e-6, overload)
    print(f"baseline_mv = {baseline * 1e3:.2f}")
    _, peak = extremum(wave.time, out, probe, wave.time[-1], 1)
    print(f"probe_peak_mv = {(peak - baseline) * 1e3:.2f}")
    print(f"recovery_us = {recovery_time(wave.time, out, baseline, overload, probe, BAND) * 1e6:.2f}")


if __name__ == "__main__":
    run(main, "overload_post")
