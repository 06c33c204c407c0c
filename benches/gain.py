"""Gain at 10 fC for one polarity as the part is trimmed: the held amplitude through the whole
channel with the codes of the calibration made once at 27 C (benches/channel_codes.inc), its
compression at 80 fC, and the drift of the shaper's own gain at those codes from 27 C to the
corner's temperature."""

import os
import sys

sys.path.insert(0, os.getcwd())

from odepix_meas.post import run  # noqa: E402
from odepix_meas.ngspice import Run, at_temperature, resolved  # noqa: E402
from odepix_meas.gain import compression_pct, drift_pct  # noqa: E402
from benches.calibrate import held_gain, shaper_pulse  # noqa: E402

CHARGE_FC = 10
FULL_SCALE_FC = 80
CALIBRATION_TEMP = 27


def main():
    polarity = int(float(os.environ["SIGNOFF_POL"]))
    temp = float(os.environ["SIGNOFF_TEMP"])
    run = Run()
    header = f".param qfc={CHARGE_FC} pol={polarity}\n"

    # AT THE CORNER
    gain, held, charge, peak_time = held_gain(run, "gain_held", header, polarity)
    print(f"tpeak_ns = {peak_time * 1e9:.1f}")
    print(f"held_mv = {held * 1e3:.3f}")
    print(f"charge_fc = {abs(charge) * 1e15:.4f}")
    print(f"gain_mv_fc = {gain:.4f}")

    # COMPRESSION AT FULL SCALE
    full_scale = f".param qfc={FULL_SCALE_FC} pol={polarity}\n"
    gain_80, held_80, charge_80, _ = held_gain(run, "gain_held_80fc", full_scale, polarity)
    print(f"held_80fc_mv = {held_80 * 1e3:.3f}")
    print(f"charge_80fc_fc = {abs(charge_80) * 1e15:.4f}")
    print(f"gain_80fc_mv_fc = {gain_80:.4f}")
    print(f"compression_pct = {compression_pct(gain_80, gain):.3f}")

    # DRIFT FROM THE CALIBRATION TEMPERATURE
    # Shaper pulses without the sequencer at the corner's temperature and at 27 C, the same
    # process, supply and codes; the 27 C run takes a copy of the corner's model header.
    if temp == CALIBRATION_TEMP:
        print("drift_pct = 0.00")
        return
    codes = resolved(run.root, ".include benches/channel_codes.inc\n")
    at_corner, _ = shaper_pulse(run, "pulse", header, polarity, codes)
    with open(run.header) as handle:
        text = at_temperature(handle.read(), CALIBRATION_TEMP)
    model_header = run.path("header_27c.spice")
    with open(model_header, "w") as handle:
        handle.write(text)
    at_calibration, _ = shaper_pulse(run, "pulse_27c", header, polarity, codes, model_header)
    print(f"pulse_mv_fc = {at_corner:.4f}")
    print(f"pulse_27c_mv_fc = {at_calibration:.4f}")
    print(f"drift_pct = {drift_pct(at_corner, at_calibration):.2f}")


if __name__ == "__main__":
    run(main, "gain")
