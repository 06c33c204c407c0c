"""Discriminator trim: the code of each discriminator is searched at 27 C on one
mismatch sample, then its offset is read at -20, 27 and 85 C in the same run."""

import os
import sys

sys.path.insert(0, os.getcwd())

from odepix_meas.post import run  # noqa: E402
from odepix_meas.ngspice import Run  # noqa: E402
from odepix_meas.search import check_temperatures, trim_search, trip_point, worst_offset  # noqa: E402
from odepix_meas.wave import MeasureError, read_wrdata  # noqa: E402

THRESHOLD = 15e-3      # VTHP and VTHN sit this far from VBL
SPAN = 80e-3           # coarse sweep either side of VBL
COARSE = 1e-3
FINE = 20e-6           # fine sweep step, over WINDOW either side of the coarse trip
WINDOW = 0.6e-3
CODES = range(32)
SEARCH_TEMP = 27
TEMPS = (27, -20, 85)
POLARITIES = ((1, "p"), (-1, "n"))

NETLIST = """
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
iref vdd iref 10u
xbias vdd 0 iref vbl nb pb 0 odepix_bias
vthp vthp 0 {vdd/2 + threshold}
vthn vthn 0 {vdd/2 - threshold}
vsweep sweep 0 {vdd/2}
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
xdiscp vdd vddd 0 sweep vthp c4 c3 c2 c1 c0 discp nb pb odepix_disc
xdiscn vdd vddd 0 vthn sweep c4 c3 c2 c1 c0 discn nb pb odepix_disc
cdiscp discp 0 20f
cdiscn discn 0 20f

* TEMPERATURE WITNESS
vwitness witness 0 1
xwitness witness 0 0 rhigh w=0.5u l=4.6u
"""


def label(temp):
    return f"m{-temp}" if temp < 0 else f"{temp}"


def control(codes, temps, level, vdd):
    # No reset anywhere: a reset reloads the deck's .temp and would undo the
    # temperature, and the code bits and thresholds are plain sources to alter.
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for temp in temps:
        name = label(temp)
        lines += [
            f"option temp={temp}",
            "op",
            f"let vthp_now = v(vbl) + {THRESHOLD}",
            f"let vthn_now = v(vbl) - {THRESHOLD}",
            f"let low = v(vbl) - {SPAN}",
            f"let high = v(vbl) + {SPAN}",
        ]
        lines += [f'set {vector} = "$&{vector}"' for vector in ("vthp_now", "vthn_now", "low", "high")]
        lines += ["alter vthp dc = $vthp_now", "alter vthn dc = $vthn_now", "destroy all"]
        for code in codes:
            lines += [f"alter vc{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(5)]
            lines += [
                f"dc vsweep $low $high {COARSE}",
                f"wrdata trim_{name}_{code}.dat v(discp) v(discn) v(vthp) v(vthn) i(vwitness)",
                f"meas dc trip_p when v(discp)={level} rise=1",
                f"meas dc trip_n when v(discn)={level} fall=1",
                f"let p_from = trip_p - {WINDOW}",
                f"let p_to = trip_p + {WINDOW}",
                f"let n_from = trip_n - {WINDOW}",
                f"let n_to = trip_n + {WINDOW}",
            ]
            lines += [f'set {vector} = "$&{vector}"' for vector in ("p_from", "p_to", "n_from", "n_to")]
            lines += [
                f"dc vsweep $p_from $p_to {FINE}",
                f"wrdata trimp_{name}_{code}.dat v(discp) v(vthp)",
                f"dc vsweep $n_from $n_to {FINE}",
                f"wrdata trimn_{name}_{code}.dat v(discn) v(vthn)",
                "destroy all",
            ]
    lines.append(".endc")
    return "\n".join(lines)


def read_offsets(run, temp, level):
    """Offset (trip point minus threshold, V) of each discriminator at every
    code, from the fine sweeps; the coarse sweep must agree with each."""
    name = label(temp)
    offsets = {1: {}, -1: {}}
    witness = None
    for code in CODES:
        coarse = read_wrdata(run.path(f"trim_{name}_{code}.dat"))
        resistance = float(-1 / coarse["i(vwitness)"][0])
        if witness is None:
            witness = resistance
        elif abs(resistance / witness - 1) > 1e-6:
            raise MeasureError(f"witness moved from {witness:.2f} to {resistance:.2f} Ohm at {temp} C, code {code}")
        for polarity, side in POLARITIES:
            fine = read_wrdata(run.path(f"trim{side}_{name}_{code}.dat"))
            trip = trip_point(fine.time, fine[f"v(disc{side})"], level, polarity)
            rough = trip_point(coarse.time, coarse[f"v(disc{side})"], level, polarity)
            if abs(trip - rough) > COARSE:
                raise MeasureError(f"disc{side} code {code} at {temp} C: fine trip {trip:.6f} V, coarse {rough:.6f} V")
            offsets[polarity][code] = trip - float(fine[f"v(vth{side})"][0])
    return offsets, witness


def main():
    run = Run()
    level = run.vddd / 2
    body = f".param threshold={THRESHOLD}\n" + NETLIST + control(CODES, TEMPS, level, run.vdd)
    run.simulate("trim", body)

    offsets = {}
    witness = {}
    for temp in TEMPS:
        offsets[temp], witness[temp] = read_offsets(run, temp, level)
    for temp, change in check_temperatures(witness, SEARCH_TEMP).items():
        print(f"rhigh_{label(temp)}_pct = {change * 100:.2f}")

    residuals = {}
    for polarity, side in POLARITIES:
        searched = offsets[SEARCH_TEMP][polarity]
        code, _ = trim_search(searched, 0.0)
        print(f"raw_{side}_mv = {searched[16] * 1e3:.3f}")
        print(f"code_{side} = {code}")
        for temp in TEMPS:
            trips = offsets[temp][polarity]
            residuals[(side, temp)] = trips[code]
            print(f"step_{side}_{label(temp)}_mv = {(trips[31] - trips[0]) / 31 * 1e3:.4f}")
            print(f"offset_{side}_{label(temp)}_mv = {trips[code] * 1e3:.3f}")

    (side, temp), worst = worst_offset(residuals)
    print(f"worst: disc{side} at {temp} C")
    print(f"offset_mv = {worst * 1e3:.3f}")


if __name__ == "__main__":
    run(main, "trim")
