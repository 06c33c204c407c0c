"""Noise budget table for the datasheet from enc bench runs:
python3 doc/noise_budget.py RUN... > table.md

Each RUN is a folder that `signoff sim signoff/odepix.toml enc --out RUN` wrote. The table gives
each block's ENC below 30 kHz, from 30 kHz to 1 MHz, above 1 MHz and in all, at each corner and
temperature found, beside the budget of the architecture's noise table."""

import glob
import math
import os
import re
import sys

BANDS = ("low", "mid", "high")
BLOCKS = {
    "csa": ("CSA core, with the leakage compensation and Mf", math.hypot(80, 30, 50, 25, 20)),
    "leakage": ("Detector leakage, 1 nA shot noise", 80.0),
    "shaper": ("Shaper", 60.0),
    "blh": ("Baseline holder", None),
    "bias": ("Bias block and VBL", None),
    "detectors": ("Peak detectors", None),
    "discriminators": ("Discriminators", None),
    "level_shifters": ("Level shifters", None),
    "rig": ("Testbench sources", None),
}
BIAS_AND_HOLDER = 20.0


class BudgetError(RuntimeError):
    pass


def read_run(folder):
    """{where: {figure: value}} of every enc run in a signoff sim folder."""
    logs = sorted(glob.glob(os.path.join(folder, "spec", "enc", "*", "post.log")))
    if not logs:
        raise BudgetError(f"{folder}: no enc run")
    runs = {}
    for log in logs:
        with open(log) as handle:
            text = handle.read()
        figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (-?[0-9.]+(?:e-?\d+)?)$", text, flags=re.M)}
        if "enc_e" not in figures:
            raise BudgetError(f"{log}: no enc_e")
        runs[os.path.basename(os.path.dirname(log)).replace("_temp_", " ")] = figures
    return runs


def cell(figures, block, where):
    try:
        bands = [figures[f"block_{block}_{band}_e"] for band in BANDS]
        total = figures[f"block_{block}_e"]
    except KeyError as missing:
        raise BudgetError(f"{where}: no figure {missing.args[0]}") from None
    return f"{' / '.join(f'{value:.0f}' for value in bands)}, **{total:.1f}**"


def table(runs):
    order = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
    places = sorted(runs, key=lambda place: (next((k for k, name in enumerate(order) if place.startswith(name + " ")), len(order)), place))
    lines = ["| Block | Budget | " + " | ".join(f"{place} C" for place in places) + " |",
             "|---|---|" + "---|" * len(places)]
    for block, (label, budget) in BLOCKS.items():
        if block == "blh":
            budget_text = f"{BIAS_AND_HOLDER:.0f} with the bias block"
        elif budget is None:
            budget_text = "" if block != "bias" else "see the baseline holder"
        else:
            budget_text = f"{budget:.0f}"
        lines.append(f"| {label} | {budget_text} | " + " | ".join(cell(runs[place], block, place) for place in places) + " |")
    totals = []
    for place in places:
        figures = runs[place]
        bands = " / ".join(f"{figures['enc_' + band + '_e']:.0f}" for band in BANDS)
        totals.append(f"{bands}, **{figures['enc_e']:.1f}**")
    lines.append("| Channel | 146 | " + " | ".join(totals) + " |")
    return "\n".join(lines)


def main(folders):
    runs = {}
    for folder in folders:
        runs.update(read_run(folder))
    print(table(runs))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: noise_budget.py RUN... > table.md")
    try:
        main(sys.argv[1:])
    except (BudgetError, OSError) as error:
        sys.exit(f"noise_budget: {error}")
