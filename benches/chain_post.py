"""Figures of the chain bench from the waveforms it wrote."""

import os
import sys

sys.path.insert(0, os.getcwd())

from odepix_meas.chain import analyse_chain  # noqa: E402
from odepix_meas.post import run, run_data  # noqa: E402

EXPECTED = [[1], [1, -1]]       # collected pulse, then the bipolar transient
IDLE = (1.5e-6, 2.95e-6)


def main():
    wave = run_data("chain.dat")
    vddd = float(wave["v(vddd)"][0])
    result = analyse_chain(wave, EXPECTED, vddd / 2, IDLE)

    for number, event in enumerate(result.events, 1):
        print(f"event{number}_charge_fc = {abs(event.charge) * 1e15:.4f}")
        for lobe in event.lobes:
            name = f"event{number}_{'p' if lobe.polarity > 0 else 'n'}"
            print(f"{name}_peak_mv = {lobe.peak * 1e3:.3f}")
            print(f"{name}_peak_us = {lobe.peak_time * 1e6:.4f}")
            if lobe.flag_time is None:
                print(f"{name}: no flag")
                continue
            print(f"{name}_held_mv = {lobe.held * 1e3:.3f}")
            print(f"{name}_flag_us = {lobe.flag_time * 1e6:.4f}")
            print(f"{name}_flag_delay_ns = {lobe.flag_delay * 1e9:.1f}")
            print(f"{name}_hold_err_rel = {lobe.hold_error_relative:.3f}")
    print(f"false_flags = {result.false_flags}")
    print(f"baseline_drift_mv = {result.baseline_drift * 1e3:.3f}")
    print(f"baseline_minus_vbl_mv = {result.baseline_minus_vbl * 1e3:.3f}")
    print(f"lobes_ok = {result.lobes_ok}")
    print(f"power_mw = {result.power * 1e3:.4f}")


if __name__ == "__main__":
    run(main, "chain_post")
