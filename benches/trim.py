"""Discriminator trim: trip point of both discriminators at every code, on one
mismatch sample, and the code that the search picks."""

import os
import sys

sys.path.insert(0, os.getcwd())

from odepix_meas.post import run  # noqa: E402
from odepix_meas.ngspice import Run  # noqa: E402
from odepix_meas.search import trim_search, trip_point  # noqa: E402
from odepix_meas.wave import read_wrdata  # noqa: E402

THRESHOLD = 15e-3      # VTHP and VTHN sit this far from VBL
SPAN = 70e-3           # sweep either side of VBL
STEP = 0.2e-3
CODES = range(32)

NETLIST = """
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 10u
xbias vdd 0 iref vbl nb pb odepix_bias
.param code=16 vbl_op={vdd/2}
vthp vthp 0 {vbl_op + threshold}
vthn vthn 0 {vbl_op - threshold}
vsweep sweep 0 {vbl_op}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}
xdiscp vdd vddd 0 sweep vthp c4 c3 c2 c1 c0 discp nb pb odepix_disc
xdiscn vdd vddd 0 vthn sweep c4 c3 c2 c1 c0 discn nb pb odepix_disc
cdiscp discp 0 20f
cdiscn discn 0 20f
"""


def control(codes):
    lines = [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "setplot const",
        "let vbl_now = op1.v(vbl)",
        f"let low = vbl_now - {SPAN}",
        f"let high = vbl_now + {SPAN}",
        "alterparam vbl_op = $&vbl_now",
    ]
    for code in codes:
        lines += [
            f"alterparam code = {code}",
            "reset",
            f"dc vsweep $&low $&high {STEP}",
            f"wrdata trim_{code}.dat v(discp) v(discn) v(vthp) v(vthn)",
        ]
    lines.append(".endc")
    return "\n".join(lines)


def main():
    run = Run()
    body = f".param threshold={THRESHOLD}\n" + NETLIST + control(CODES)
    run.simulate("trim", body)

    trips = {1: {}, -1: {}}
    thresholds = {}
    for code in CODES:
        wave = read_wrdata(run.path(f"trim_{code}.dat"))
        level = run.vddd / 2
        trips[1][code] = trip_point(wave.time, wave["v(discp)"], level, 1)
        trips[-1][code] = trip_point(wave.time, wave["v(discn)"], level, -1)
        thresholds[1] = float(wave["v(vthp)"][0])
        thresholds[-1] = float(wave["v(vthn)"][0])

    for polarity, name in ((1, "p"), (-1, "n")):
        raw = trips[polarity][16] - thresholds[polarity]
        code, residual = trim_search(trips[polarity], thresholds[polarity])
        print(f"raw_{name}_mv = {raw * 1e3:.3f}")
        print(f"code_{name} = {code}")
        print(f"offset_{name}_mv = {residual * 1e3:.3f}")
        print(f"offset_mv = {residual * 1e3:.3f}")


if __name__ == "__main__":
    run(main, "trim")
