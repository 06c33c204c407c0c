"""Calibration at 10 fC for one polarity, as a trim at test would make it: a shaper pulse at the
nominal codes gives the gain and peaking-time codes, and the held amplitude through the whole
channel at those codes confirms them. benches/channel_codes.py turns the runs at 27 C into the
codes that every other bench uses."""

import os
import sys

sys.path.insert(0, os.getcwd())

from odepix_meas.post import run  # noqa: E402
from odepix_meas.chain import analyse_chain, delivered_charge  # noqa: E402
from odepix_meas.ngspice import Run, resolved  # noqa: E402
from odepix_meas import gain, peaking  # noqa: E402
from odepix_meas.wave import MeasureError, extremum, mean_over, read_wrdata, require_settled  # noqa: E402

CHARGE_FC = 10
TARGET_GAIN = 10.0      # mV/fC
TARGET_PEAK = 1e-6      # s
FIRST_GAIN_CODE = 4
FIRST_PEAKING_CODE = 5
EVENT = 1e-6
IDLE = (1.5e-6, 1.95e-6)    # held runs, after reset release
SETTLED = 1e-3              # V, OUT's spread before the event

# Detectors held in reset and discriminators idle, so the shaper sees its
# real loads without the sequencer.
FIRST_RUN = """
.param tp_rest={{vdd/2}} dv={{pol*qfc*1e-15/ctest}}
.param trimp_code=16 trimn_code=16 vth_offset=15m
{codes}
{analog}
vtp tp_source 0 pwl(0 {{tp_rest}} {event} {{tp_rest}} {edge} {{tp_rest-dv}})
vph2p ph2p 0 0
vrstp rstp 0 {{vddd}}
vph2n ph2n 0 0
vrstn rstn 0 {{vddd}}
vrst_n rst_n 0 {{vddd}}
"""

CONTROL = """
.control
* The operating-point table takes the run's temperature from optemp.
alterparam optemp = $temp
reset
* Newton from the nodesets, then a 2 ns transient instead of gmin and source stepping, which
* would spend many minutes to leave a latched state. A point not found leaves OUT moving
* before the event, and the bench stops there.
optran 1 0 0 1n 2n 0
set wr_singlescale
set wr_vecnames
save v(xchan.out) i(vsense) v(qtp)
tran 5n {stop}
wrdata {name}.dat v(xchan.out) i(vsense) v(qtp)
.endc
"""


def held_gain(run, name, header, polarity, codes=None):
    """Held gain (mV/fC), held amplitude (V), delivered charge (C) and peak time (s) of one
    event through the pdh bench's deck, at the charge that header names. codes, as deck text,
    replace the generated codes of benches/channel_codes.inc where given."""
    with open(run.project("benches/pdh.sp")) as handle:
        deck = handle.read().split("\n", 1)[1]
    generated = ".include benches/channel_codes.inc"
    if generated not in deck:
        raise MeasureError("the pdh deck no longer takes its codes from channel_codes.inc")
    if codes is not None:
        deck = deck.replace(generated, codes)
    run.simulate(name, header + resolved(run.root, deck).replace(".end\n", "").rstrip() + "\n")
    wave = read_wrdata(run.path("pdh.dat"))
    require_settled(wave.time, wave["v(xchan.out)"], *IDLE, SETTLED, "OUT")
    event = analyse_chain(wave, [[polarity]], run.vddd / 2, IDLE).events[0]
    lobe = event.lobes[0]
    if lobe.held is None:
        raise MeasureError(f"{name}: the flag never rose")
    arrival = peaking.arrival_time(wave.time, wave["i(vsense)"], event.start - 0.1e-6, event.start + 0.1e-6)
    return abs(lobe.held / event.charge) * 1e-12, lobe.held, event.charge, lobe.peak_time - arrival


def shaper_pulse(run, name, header, polarity, codes, model_header=None):
    """Shaper gain (mV/fC) and peak time (s) of OUT for the header's charge, with the codes
    given as deck text."""
    analog = resolved(run.root, "\n.include benches/channel_analog.inc\n.include benches/channel_nodeset.inc\n")
    body = FIRST_RUN.format(analog=analog, event=EVENT, edge=EVENT + 5e-9, codes=codes)
    run.simulate(name, header + body + CONTROL.format(stop=EVENT + 3e-6, name=name), model_header)

    wave = read_wrdata(run.path(f"{name}.dat"))
    out = wave["v(xchan.out)"]
    current = wave["i(vsense)"]
    require_settled(wave.time, out, EVENT - 0.4e-6, EVENT, SETTLED, "OUT")
    baseline = mean_over(wave.time, out, EVENT - 0.4e-6, EVENT)
    peak_time, peak = extremum(wave.time, out, EVENT, wave.time[-1], polarity)
    charge = delivered_charge(wave.time, wave["v(qtp)"], EVENT - 0.1e-6, wave.time[-1])
    arrival = peaking.arrival_time(wave.time, current, EVENT - 0.1e-6, EVENT + 0.1e-6)
    return abs(peak - baseline) / abs(charge) * 1e-12, peak_time - arrival


def main():
    polarity = int(float(os.environ["SIGNOFF_POL"]))
    run = Run()
    header = f".param qfc={CHARGE_FC} pol={polarity}\n"

    # FIRST RUN, NOMINAL CODES
    # The peaking-time code leaves the gain alone (10.46 to 10.41 mV/fC from code 0 to 15 at
    # tt), so the gain code is chosen from this run whatever peaking-time code is chosen.
    codes = f".param gtrim_code={FIRST_GAIN_CODE} ptrim_code={FIRST_PEAKING_CODE}"
    name = f"first_g{FIRST_GAIN_CODE}_p{FIRST_PEAKING_CODE}"
    measured_gain, measured_peak = shaper_pulse(run, name, header, polarity, codes)
    print(f"first_gain_mv_fc = {measured_gain:.4f}")
    print(f"first_tpeak_ns = {measured_peak * 1e9:.1f}")
    peaking_code, predicted_peak = peaking.choose_code(measured_peak, FIRST_PEAKING_CODE, TARGET_PEAK)
    gain_code, predicted_gain = gain.choose_code(measured_gain, FIRST_GAIN_CODE, TARGET_GAIN)
    print(f"ptrim_code = {peaking_code}")
    print(f"predicted_tpeak_ns = {predicted_peak * 1e9:.1f}")
    print(f"gain_code = {gain_code}")
    print(f"predicted_mv_fc = {predicted_gain:.4f}")

    # HELD RUN, CHOSEN CODES
    chosen = f".param gtrim_code={gain_code} ptrim_code={peaking_code}"
    held_mv_fc, held, charge, peak_time = held_gain(run, "gain_held", header, polarity, chosen)
    print(f"tpeak_ns = {peak_time * 1e9:.1f}")
    print(f"held_mv = {held * 1e3:.3f}")
    print(f"charge_fc = {abs(charge) * 1e15:.4f}")
    print(f"gain_mv_fc = {held_mv_fc:.4f}")

if __name__ == "__main__":
    run(main, "calibrate")
