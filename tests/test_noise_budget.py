import os
import subprocess
import sys

from conftest import ROOT

BLOCKS = ("csa", "leakage", "shaper", "blh", "bias", "detectors", "discriminators", "level_shifters", "rig")


def enc_run(folder, where, figures):
    run = folder / "spec" / "enc" / where
    run.mkdir(parents=True)
    (run / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def figures(scale):
    values = {"enc_e": 180.0 * scale, "enc_low_e": 60.0 * scale, "enc_mid_e": 160.0 * scale, "enc_high_e": 45.0 * scale}
    for number, block in enumerate(BLOCKS, 1):
        values[f"block_{block}_e"] = 10.0 * number * scale
        for band, share in (("low", 1), ("mid", 2), ("high", 3)):
            values[f"block_{block}_{band}_e"] = share * number * scale
    return values


def generate(*folders):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "doc", "noise_budget.py"), *map(str, folders)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result.stdout if result.returncode == 0 else None


def test_known_table(tmp_path):
    enc_run(tmp_path, "ss_hot_temp_85", figures(2.0))
    enc_run(tmp_path, "tt_temp_85", figures(1.0))
    text = generate(tmp_path)
    header, _, *rows = text.splitlines()
    # tt comes first whatever the folders' order
    assert header.index("tt 85 C") < header.index("ss_hot 85 C")
    shaper = next(row for row in rows if row.startswith("| Shaper |"))
    assert "3 / 6 / 9, **30.0**" in shaper and "6 / 12 / 18, **60.0**" in shaper
    assert rows[-1].startswith("| Channel | 146 |") and "**180.0**" in rows[-1] and "**360.0**" in rows[-1]


def test_missing_block_figure_fails(tmp_path):
    values = figures(1.0)
    del values["block_bias_mid_e"]
    enc_run(tmp_path, "tt_temp_85", values)
    assert generate(tmp_path) is None


def test_no_run_fails(tmp_path):
    assert generate(tmp_path) is None
