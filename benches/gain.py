"""Gain code at 10 fC for one polarity: the shaper peak at code 4 gives the code, and the
held amplitude through the whole channel at that code confirms it."""

import os
import re
import sys

sys.path.insert(0, os.getcwd())

from odepix_meas.post import run  # noqa: E402
from odepix_meas.chain import analyse_chain, delivered_charge  # noqa: E402
from odepix_meas.ngspice import Run  # noqa: E402
from odepix_meas.gain import choose_code  # noqa: E402
from odepix_meas.wave import MeasureError, extremum, mean_over, read_wrdata  # noqa: E402

CHARGE_FC = 10
TARGET = 10.0          # mV/fC
FIRST_CODE = 4
EVENT = 1e-6

# Detectors held in reset and discriminators idle, so the shaper sees its
# real loads without the sequencer.
FIRST_RUN = """
.param ctest_nominal=200f tp_rest={{vdd/2}} dv={{pol*qfc*1e-15/ctest_nominal}}
.param trimp_code=16 trimn_code=16 gtrim_code={code} vth_offset=15m
{analog}
vtp tp_source 0 pwl(0 {{tp_rest}} {event} {{tp_rest}} {edge} {{tp_rest-dv}})
vph2p ph2p 0 0
vrstp rstp 0 {{vddd}}
vph2n ph2n 0 0
vrstn rstn 0 {{vddd}}
vrst_n rst_n 0 {{vddd}}
"""


CONTROL = f"""
.control
* The operating-point table takes the run's temperature from optemp.
alterparam optemp = $temp
reset
* Newton from the nodesets alone. Where it fails, gmin and source stepping and the
* transient fallback would spend many minutes to leave a latched state, so the run ends.
optran 1 0 0 1n 2n 0
set wr_singlescale
set wr_vecnames
save v(xchan.out) i(vsense)
tran 5n {EVENT + 3e-6}
wrdata gain_{FIRST_CODE}.dat v(xchan.out) i(vsense)
.endc
"""


def resolved(root, name):
    """A bench file with its includes inlined and its paths made absolute,
    as signoff does for a deck bench."""
    with open(os.path.join(root, "benches", name)) as handle:
        text = handle.read()
    text = text.replace("$ROOT", root)
    for included in re.findall(r"^\.include benches/(\S+)", text, flags=re.M):
        text = text.replace(f".include benches/{included}", resolved(root, included))
    return re.sub(r"^\.include blocks/", f".include {root}/blocks/", text, flags=re.M)


def held_deck(root, code):
    """The pdh bench's deck at a given gain code."""
    text = resolved(root, "pdh.sp").split("\n", 1)[1]
    text = text.replace("gtrim_code=4", f"gtrim_code={code}")
    return text.replace(".end\n", "").rstrip() + "\n"


def main():
    polarity = int(float(os.environ["SIGNOFF_POL"]))
    run = Run()
    header = f".param qfc={CHARGE_FC} pol={polarity}\n"
    analog = resolved(run.root, "channel_analog.inc") + resolved(run.root, "channel_nodeset.inc")
    body = FIRST_RUN.format(analog=analog, event=EVENT, edge=EVENT + 5e-9, code=FIRST_CODE)
    run.simulate("gain_first", header + body + CONTROL)

    wave = read_wrdata(run.path(f"gain_{FIRST_CODE}.dat"))
    out = wave["v(xchan.out)"]
    baseline = mean_over(wave.time, out, EVENT - 0.4e-6, EVENT)
    _, peak = extremum(wave.time, out, EVENT, wave.time[-1], polarity)
    charge = delivered_charge(wave.time, wave["i(vsense)"], EVENT - 0.1e-6, wave.time[-1])
    measured = abs(peak - baseline) / abs(charge) * 1e-12
    code, predicted = choose_code(measured, FIRST_CODE, TARGET)
    print(f"shaper_gain_code{FIRST_CODE}_mv_fc = {measured:.4f}")
    print(f"gain_code = {code}")
    print(f"predicted_mv_fc = {predicted:.4f}")

    run.simulate("gain_held", header + held_deck(run.root, code))
    wave = read_wrdata(run.path("pdh.dat"))
    result = analyse_chain(wave, [[polarity]], run.vddd / 2, (1.5e-6, 1.95e-6))
    event = result.events[0]
    lobe = event.lobes[0]
    if lobe.held is None:
        raise MeasureError("the flag never rose at the chosen code")
    print(f"held_mv = {lobe.held * 1e3:.3f}")
    print(f"charge_fc = {abs(event.charge) * 1e15:.4f}")
    print(f"gain_mv_fc = {abs(lobe.held / event.charge) * 1e-12:.4f}")


if __name__ == "__main__":
    run(main, "gain")
