import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, crrc3
from test_chain import VBL, VDDD, rig

TAU = 333e-9


def write_wrdata(path, time, signals):
    names = list(signals)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in zip(time, *(signals[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_post(script, folder, **environment):
    """Run a bench's post script on the files in folder; its figures, or None if it failed."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder), **environment)
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "benches", script)],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=60,
    )
    if result.returncode != 0:
        return None
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name.strip()] = float(value)
    return figures


def test_chain_post_known_run(tmp_path):
    wave = rig()
    write_wrdata(tmp_path / "chain.dat", wave.time, wave.signals)
    figures = run_post("chain_post.py", tmp_path)
    assert figures["lobes_ok"] == 3
    assert figures["false_flags"] == 0
    assert figures["power_mw"] == pytest.approx(3.3 * 0.8 + 3.3 * 0.25 + VDDD * 0.01, rel=1e-6)
    assert figures["event1_charge_fc"] == pytest.approx(20.0, rel=1e-3)
    assert figures["event1_p_peak_mv"] == pytest.approx(200.0, rel=1e-3)
    assert figures["event1_p_flag_delay_ns"] == pytest.approx(80.0, abs=6.0)


def pdh_run(polarity=1, charge=10e-15, peak=0.100, error=0.3e-3, delay=120e-9):
    """One event at 2 us, as the pdh bench schedules it."""
    time = np.arange(0, 8.6e-6, 5e-9)
    tp = np.full_like(time, 1.65)
    tp[time >= 2e-6] -= polarity * 0.05
    current = np.zeros_like(time)
    current[np.searchsorted(time, 2e-6 - 1e-12)] = -polarity * charge / 5e-9
    running = -polarity * charge * (time > 2e-6)
    out = VBL + polarity * crrc3(time, 2e-6, TAU, peak)
    peak_time = 2e-6 + 3 * TAU
    flag = VDDD * (time >= peak_time + delay)
    hold = np.where(flag > 0, VBL + polarity * (peak + error), VBL - polarity * 0.03)
    rest = np.full_like(time, VBL + polarity * 0.03)
    signals = {
        "v(tp_source)": tp,
        "i(vsense)": current,
        "v(qtp)": running,
        "v(xchan.out)": out,
        "v(vbl)": np.full_like(time, VBL),
        "v(holdp)": hold if polarity > 0 else rest,
        "v(holdn)": rest if polarity > 0 else hold,
        "v(flagp)": flag if polarity > 0 else 0 * time,
        "v(flagn)": 0 * time if polarity > 0 else flag,
        "v(strobe)": 0 * time,
        "v(rst_n)": VDDD * (time >= 1e-6),
        "i(vdd)": np.full_like(time, -800e-6),
        "i(vddin)": np.full_like(time, -250e-6),
        "i(vddd)": np.full_like(time, -10e-6),
        "v(vdd)": np.full_like(time, 3.3),
        "v(vddin)": np.full_like(time, 3.3),
        "v(vddd)": np.full_like(time, VDDD),
    }
    return time, signals


@pytest.mark.parametrize("polarity", [1, -1])
def test_pdh_post_known_event(tmp_path, polarity):
    write_wrdata(tmp_path / "pdh.dat", *pdh_run(polarity))
    figures = run_post("pdh_post.py", tmp_path, SIGNOFF_POL=str(polarity))
    assert figures["charge_fc"] == pytest.approx(10.0, rel=1e-3)
    assert figures["gain_mv_fc"] == pytest.approx(10.03, rel=2e-3)
    # the error is signed in volts, so a held value beyond a negative peak reads negative
    assert figures["hold_err_mv"] == pytest.approx(polarity * 0.3, abs=0.02)
    assert abs(figures["hold_err_rel"]) == pytest.approx(0.3 / 1.003, abs=0.02)
    assert figures["flag_delay_ns"] == pytest.approx(120.0, abs=6.0)
    assert figures["tpeak_ns"] == pytest.approx(3 * TAU * 1e9, abs=1.0)


def test_pdh_post_late_flag_and_low_hold(tmp_path):
    write_wrdata(tmp_path / "pdh.dat", *pdh_run(1, error=-2.5e-3, delay=400e-9))
    figures = run_post("pdh_post.py", tmp_path, SIGNOFF_POL="1")
    assert figures["hold_err_mv"] == pytest.approx(-2.5, abs=0.02)
    assert figures["flag_delay_ns"] == pytest.approx(400.0, abs=6.0)


def test_pdh_post_missing_file_fails(tmp_path):
    assert run_post("pdh_post.py", tmp_path, SIGNOFF_POL="1") is None


def test_pdh_post_wrong_polarity_fails(tmp_path):
    write_wrdata(tmp_path / "pdh.dat", *pdh_run(1))
    assert run_post("pdh_post.py", tmp_path, SIGNOFF_POL="-1") is None


DENSITY = 20e-9         # V/rtHz, white from 10 Hz to 1 GHz


def write_raw(path, scale, vectors):
    """A real-valued ngspice binary raw file, as 'write' saves it."""
    names = [("frequency", scale)] + list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(scale)}", "Variables:"]
    lines += [f"\t{number}\t{name}\tvoltage-density" for number, (name, _) in enumerate(names)]
    data = np.column_stack([values for _, values in names]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(data.tobytes())


def write_enc_run(folder, weights=None, settled=True, spectrum=True):
    weights = weights or {"xa": 3.0, "xb": 4.0, "xc": 1.0, "xd": 0.5, "xe": 0.25, "xf": 0.1}
    frequency = np.logspace(1, 9, 161)
    vectors = [("inoise_spectrum", np.full_like(frequency, 1e-3))]
    if spectrum:
        vectors.append(("onoise_spectrum", np.full_like(frequency, DENSITY)))
    for name, weight in weights.items():
        # each device gets its weight's share of the power, shown again as one source
        density = np.full_like(frequency, DENSITY * np.sqrt(weight / sum(weights.values())))
        vectors += [(f"onoise_{name}", density), (f"onoise_{name}_thermal", density), (f"onoise_{name}_flicker", 0 * density),
                    (f"onoise_{name}_flicker", 0 * density)]
    write_raw(folder / "enc_noise.raw", frequency, vectors)
    time = np.arange(0, 24e-6, 5e-9)
    tp = np.full_like(time, 1.65)
    tp[time >= 20e-6] -= 5e-3
    current = np.zeros_like(time)
    current[np.searchsorted(time, 20e-6 - 1e-12)] = -1e-15 / 5e-9
    running = -1e-15 * (time > 20e-6)
    out = VBL + crrc3(time, 20e-6, TAU, 10e-3)
    if not settled:
        out = out + 5e-3 * (time > 17e-6) * (time < 18e-6)
    write_wrdata(folder / "enc_tran.dat", time, {"v(tp_source)": tp, "i(vsense)": current, "v(qtp)": running, "v(xchan.out)": out})


def test_enc_post_known_answer(tmp_path):
    write_enc_run(tmp_path)
    figures = run_post("enc_post.py", tmp_path)
    total = DENSITY * np.sqrt(1e9 - 10)
    per_electron = 10e-3 / (1e-15 / 1.602176634e-19)
    assert figures["noise_uv"] == pytest.approx(total * 1e6, rel=1e-4)
    assert figures["uv_per_electron"] == pytest.approx(per_electron * 1e6, rel=2e-3)
    assert figures["enc_e"] == pytest.approx(total / per_electron, rel=3e-3)
    assert figures["share_low_pct"] == pytest.approx(100 * (30e3 - 10) / (1e9 - 10), abs=0.05)
    assert figures["share_mid_pct"] == pytest.approx(100 * (1e6 - 30e3) / (1e9 - 10), abs=0.05)
    assert figures["share_high_pct"] == pytest.approx(100 * (1e9 - 1e6) / (1e9 - 10), abs=0.05)
    tops = [name for name in figures if name.startswith("top")]
    assert [name.split("_")[0] for name in tops] == ["top1", "top2", "top3", "top4", "top5"]
    assert tops[0] == "top1_xb_e" and tops[1] == "top2_xa_e"
    # the sources listed under a device are not counted again
    assert figures["top1_xb_e"] == pytest.approx(figures["enc_e"] * np.sqrt(4.0 / 8.85), rel=3e-3)


def test_enc_post_order_of_devices(tmp_path):
    write_enc_run(tmp_path, weights={"xa": 4.0, "xb": 3.0, "xc": 1.0, "xd": 0.5, "xe": 0.25})
    figures = run_post("enc_post.py", tmp_path)
    tops = [name for name in figures if name.startswith("top")]
    assert tops[0] == "top1_xa_e" and tops[1] == "top2_xb_e"


def test_enc_post_blocks(tmp_path):
    # two CSA devices, one shaper device, one baseline holder device and the leakage generator
    weights = {"n.xchan.xcsa.x1.nsg13_hv_pmos": 4.0, "n.xchan.xcsa.x2.nsg13_hv_nmos": 1.0,
               "n.xchan.xshaper.xcore.xr2.nr1": 2.0, "n.xchan.xshaper.xcore.xblh.xm6.nsg13_hv_nmos": 0.5, "rshot": 2.5}
    write_enc_run(tmp_path, weights=weights)
    figures = run_post("enc_post.py", tmp_path)
    total = figures["enc_e"]
    assert figures["block_csa_e"] == pytest.approx(total * np.sqrt(5.0 / 10.0), rel=3e-3)
    assert figures["block_shaper_e"] == pytest.approx(total * np.sqrt(2.0 / 10.0), rel=3e-3)
    assert figures["block_blh_e"] == pytest.approx(total * np.sqrt(0.5 / 10.0), rel=3e-3)
    assert figures["block_leakage_e"] == pytest.approx(total * np.sqrt(2.5 / 10.0), rel=3e-3)
    assert figures["block_bias_e"] == 0.0
    # the bands of a block add up to the block
    bands = sum(figures[f"block_csa_{band}_e"] ** 2 for band in ("low", "mid", "high"))
    assert bands == pytest.approx(figures["block_csa_e"] ** 2, rel=1e-3)
    assert figures["block_csa_mid_e"] == pytest.approx(figures["block_csa_e"] * np.sqrt((1e6 - 30e3) / (1e9 - 10)), rel=3e-3)
    assert figures["csa_top1_xcsa_x1_e"] > figures["csa_top2_xcsa_x2_e"]
    assert figures["shaper_top1_xshaper_xr2_e"] == pytest.approx(figures["block_shaper_e"])


def test_enc_post_missing_spectrum_fails(tmp_path):
    write_enc_run(tmp_path, spectrum=False)
    assert run_post("enc_post.py", tmp_path) is None


def test_enc_post_truncated_raw_fails(tmp_path):
    write_enc_run(tmp_path)
    raw = tmp_path / "enc_noise.raw"
    raw.write_bytes(raw.read_bytes()[:-8])
    assert run_post("enc_post.py", tmp_path) is None


def test_enc_post_unsettled_fails(tmp_path):
    write_enc_run(tmp_path, settled=False)
    assert run_post("enc_post.py", tmp_path) is None


def test_overload_post_known_recovery(tmp_path):
    time = np.arange(0, 60e-6, 10e-9)
    tp = np.full_like(time, 1.65)
    tp[time >= 2e-6] -= 0.5
    tp[time >= 40e-6] -= 0.02
    out = np.full_like(time, VBL)
    tail = time >= 2e-6
    out[tail] += 0.9 * np.exp(-(time[tail] - 2e-6) / 5e-6)
    out += crrc3(time, 40e-6, TAU, 0.2)
    write_wrdata(tmp_path / "overload.dat", time, {"v(tp_source)": tp, "v(xchan.out)": out})
    figures = run_post("overload_post.py", tmp_path)
    assert figures["recovery_us"] == pytest.approx(5 * np.log(0.9 / 8e-3), abs=0.05)
    assert figures["probe_peak_mv"] == pytest.approx(200.0, abs=1.0)


def test_afterpulse_post_known_shift(tmp_path):
    time = np.arange(0, 40e-6, 10e-9)
    tp = np.full_like(time, 1.65)
    tp[time >= 2e-6] -= 0.4
    tp[time >= 30e-6] -= 0.05
    out = np.full_like(time, VBL) + crrc3(time, 2e-6, TAU, 0.8) + crrc3(time, 30e-6, TAU, 0.1)
    out[time >= 20e-6] += 0.6e-3
    vref1 = np.full_like(time, 1.9) - 3e-6 * (time >= 20e-6)
    write_wrdata(tmp_path / "afterpulse.dat", time, {"v(tp_source)": tp, "v(xchan.out)": out, "v(vbl)": np.full_like(time, VBL), "v(xchan.vref1)": vref1})
    figures = run_post("afterpulse_post.py", tmp_path)
    assert figures["shift_mv"] == pytest.approx(0.6, abs=0.01)
    assert figures["vref1_shift_mv"] == pytest.approx(-0.003, abs=0.0005)
    assert figures["large_peak_mv"] == pytest.approx(800.0, abs=1.0)
    assert figures["small_peak_mv"] == pytest.approx(100.6, abs=0.5)


def test_powerup_post_known_settling(tmp_path):
    time = np.linspace(0, 20e-3, 20001)
    out = VBL + 0.5 * np.exp(-time / 0.2e-3) + 1e-3 * (time >= 2e-3)
    signals = {
        "v(xchan.out)": out,
        "v(vbl)": np.full_like(time, VBL),
        "v(in)": 2.6 * (1 - np.exp(-time / 20e-6)),
        "v(xchan.vref1)": 1.9 * (1 - np.exp(-time / 200e-6)),
        "v(rst_n)": VDDD * (time >= 2e-3),
        "v(xchan.xshaper.ref2)": np.full_like(time, 1.8),
    }
    write_wrdata(tmp_path / "powerup.dat", time, signals)
    figures = run_post("powerup_post.py", tmp_path)
    assert figures["powerup_ms"] == pytest.approx(0.2 * np.log(0.5 / 2e-3), abs=0.002)
    assert figures["in_final_v"] == pytest.approx(2.6)
    assert figures["in_settle_ms"] == pytest.approx(0.02 * np.log(2.6 / 2e-3), abs=0.002)
    assert figures["vref1_settle_ms"] == pytest.approx(0.2 * np.log(1.9 / 2e-3), abs=0.002)
    assert figures["release_ms"] == pytest.approx(2.0, abs=0.002)
    assert figures["release_step_mv"] == pytest.approx(1.0, abs=0.05)


def test_powerup_post_without_release_fails(tmp_path):
    time = np.linspace(0, 20e-3, 20001)
    signals = {
        "v(xchan.out)": VBL + 0.5 * np.exp(-time / 1e-3),
        "v(vbl)": np.full_like(time, VBL),
        "v(in)": 2.6 * (1 - np.exp(-time / 20e-6)),
        "v(xchan.vref1)": 1.9 * (1 - np.exp(-time / 200e-6)),
        "v(rst_n)": np.zeros_like(time),
        "v(xchan.xshaper.ref2)": np.full_like(time, 1.8),
    }
    write_wrdata(tmp_path / "powerup.dat", time, signals)
    assert run_post("powerup_post.py", tmp_path) is None


@pytest.mark.parametrize("polarity", [1, -1])
def test_reset_kick_post_known_kick(tmp_path, polarity):
    from test_kick import rig as kick_rig

    wave = kick_rig(polarity, kick=-5e-3)
    write_wrdata(tmp_path / "reset_kick.dat", wave.time, wave.signals)
    figures = run_post("reset_kick_post.py", tmp_path, SIGNOFF_POL=str(polarity))
    assert figures["kick_mv"] == pytest.approx(-5.0, abs=0.05)
    assert figures["kick_ns"] == pytest.approx(60.0, abs=3.0)
    assert figures["false_flags"] == 0
    assert polarity * figures["held_mv"] > 700
    assert figures["small_peak_mv"] == pytest.approx(polarity * 20.0, abs=0.02)
    assert figures["small_hold_err_mv"] == pytest.approx(polarity * 0.5, abs=0.02)
    assert figures["small_hold_err_rel"] == pytest.approx(0.5, abs=0.02)
    assert figures["small_flag_delay_ns"] == pytest.approx(150.0, abs=3.0)
    assert figures["rearm_offset_mv"] == pytest.approx(-60.0, abs=0.1)


def test_reset_kick_post_small_lobe_without_flag_fails(tmp_path):
    from test_kick import rig as kick_rig

    wave = kick_rig(1, small_flag=None)
    write_wrdata(tmp_path / "reset_kick.dat", wave.time, wave.signals)
    assert run_post("reset_kick_post.py", tmp_path, SIGNOFF_POL="1") is None


def test_reset_kick_post_missing_file_fails(tmp_path):
    assert run_post("reset_kick_post.py", tmp_path, SIGNOFF_POL="1") is None


def supply_run(step=10e-3, dip=-5e-3, load_step=0.0):
    time = np.arange(0, 35e-6, 10e-9)
    source = 3.3 + step * np.clip((time - 15e-6) / 100e-9, 0, 1)
    # a fast change of the channel's current, seen through the 1 ohm on v(vdd) only
    vdd = source - load_step * np.clip((time - 25e-6) / 20e-9, 0, 1)
    # the disturbance peaks 2 us after the step and decays, so its largest point is unique
    out = VBL + dip * np.clip(np.minimum((time - 15e-6) / 2e-6, (23e-6 - time) / 6e-6), 0, 1)
    return time, {"v(xchan.out)": out, "v(vdd)": vdd, "v(vdd_source)": source, "v(vbl)": VBL + vdd / 2 - 1.65,
                  "v(vthp)": 0 * time + 1.665, "v(vthn)": 0 * time + 1.635}


@pytest.mark.parametrize("dip", [-5e-3, 3e-3])
def test_supply_post_known_disturbance(tmp_path, dip):
    write_wrdata(tmp_path / "supply.dat", *supply_run(dip=dip))
    figures = run_post("supply_post.py", tmp_path)
    assert figures["step_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["out_disturbance_mv"] == pytest.approx(dip * 1e3, abs=0.01)
    assert figures["out_disturbance_us"] == pytest.approx(2.0, abs=0.05)


def test_supply_post_load_step_is_not_a_supply_step(tmp_path):
    write_wrdata(tmp_path / "supply.dat", *supply_run(dip=-5e-3, load_step=1e-3))
    figures = run_post("supply_post.py", tmp_path)
    assert figures["step_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["out_disturbance_mv"] == pytest.approx(-5.0, abs=0.01)


def test_supply_post_without_the_source_fails(tmp_path):
    time, columns = supply_run()
    del columns["v(vdd_source)"]
    write_wrdata(tmp_path / "supply.dat", time, columns)
    assert run_post("supply_post.py", tmp_path) is None


def test_supply_post_without_a_step_fails(tmp_path):
    write_wrdata(tmp_path / "supply.dat", *supply_run(step=0.0))
    assert run_post("supply_post.py", tmp_path) is None
