"""Figures of the pdh bench: held amplitude error and flag delay of one event."""

import os
import sys

sys.path.insert(0, os.getcwd())

from odepix_meas.post import run, run_data  # noqa: E402
from odepix_meas.chain import analyse_chain  # noqa: E402
from odepix_meas.hold import print_held  # noqa: E402
from odepix_meas.peaking import arrival_time  # noqa: E402

IDLE = (1.5e-6, 1.95e-6)


def main():
    polarity = int(float(os.environ["SIGNOFF_POL"]))
    wave = run_data("pdh.dat")
    vddd = float(wave["v(vddd)"][0])
    result = analyse_chain(wave, [[polarity]], vddd / 2, IDLE)
    event = result.events[0]
    lobe = event.lobes[0]
    print(f"charge_fc = {abs(event.charge) * 1e15:.4f}")
    print(f"peak_mv = {lobe.peak * 1e3:.3f}")
    arrival = arrival_time(wave.time, wave["i(vsense)"], event.start - 0.1e-6, event.start + 0.1e-6)
    print(f"tpeak_ns = {(lobe.peak_time - arrival) * 1e9:.1f}")
    print(f"false_flags = {result.false_flags}")
    print_held(lobe)
    print(f"gain_mv_fc = {abs(lobe.held) / abs(event.charge) * 1e-12:.4f}")


if __name__ == "__main__":
    run(main, "pdh_post")
