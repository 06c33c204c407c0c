"""OUT's disturbance after a 10 mV step on VDD."""

import os
import sys

sys.path.insert(0, os.getcwd())

from odepix_meas.post import run, run_data  # noqa: E402
from odepix_meas.chain import step_edges  # noqa: E402
from odepix_meas.kick import largest_excursion  # noqa: E402
from odepix_meas.wave import MeasureError  # noqa: E402

LEAD = 5e-6        # OUT's trend before the step
SPAN = 15e-6       # the disturbance is searched this long after it


def main():
    wave = run_data("supply.dat")
    # The step is found on the source, ahead of its 1 ohm: the channel's own current steps
    # move v(vdd) as well and were once taken for a second supply step.
    source = wave["v(vdd_source)"]
    steps = step_edges(wave.time, source, 2e4)
    if len(steps) != 1 or steps[0][1] != 1:
        raise MeasureError(f"{len(steps)} supply steps, one rising step expected")
    start = steps[0][0]
    when, size = largest_excursion(wave.time, wave["v(xchan.out)"], start, LEAD, SPAN)
    print(f"step_mv = {(source[-1] - source[0]) * 1e3:.2f}")
    print(f"out_disturbance_mv = {size * 1e3:.3f}")
    print(f"out_disturbance_us = {(when - start) * 1e6:.2f}")


if __name__ == "__main__":
    run(main, "supply_post")
