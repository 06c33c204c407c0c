"""ENC of the enc bench: output noise over the peak per electron."""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from odepix_meas.post import run, run_data  # noqa: E402
from odepix_meas.chain import delivered_charge, step_edges  # noqa: E402
from odepix_meas.enc import enc, integrated_noise, peak_per_electron  # noqa: E402
from odepix_meas.wave import MeasureError, extremum, mean_over, require_settled  # noqa: E402

SETTLE = 1e-3          # OUT before the test pulse, V


def main():
    noise = run_data("enc_noise.dat")
    mean_square = integrated_noise(noise.time, noise["onoise_spectrum"] ** 2)

    tran = run_data("enc_tran.dat")
    steps = step_edges(tran.time, tran["v(tp_source)"], 1e5)
    if len(steps) != 1:
        raise MeasureError(f"{len(steps)} test-pulse steps, one expected")
    start = steps[0][0]
    out = tran["v(xchan.out)"]
    require_settled(tran.time, out, 0.1e-6, start, SETTLE, "OUT")
    baseline = mean_over(tran.time, out, start - 0.5e-6, start)
    _, peak = extremum(tran.time, out, start, tran.time[-1], 1)
    charge = delivered_charge(tran.time, tran["i(vsense)"], start - 0.1e-6, tran.time[-1])
    per_electron = peak_per_electron(peak - baseline, charge)

    print(f"noise_uv = {np.sqrt(mean_square) * 1e6:.2f}")
    print(f"uv_per_electron = {per_electron * 1e6:.5f}")
    print(f"enc_e = {enc(mean_square, per_electron):.1f}")


if __name__ == "__main__":
    run(main, "enc_post")
