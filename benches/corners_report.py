import glob
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "benches", "crossings.toml")
LIMIT_FILES = [os.path.join(ROOT, "signoff", name) for name in ("odepix.limits.toml", "odepix.toml")]

# FIGURES SHOWN
# Each table is one folder under the run's root, filled by one bench at the corners of one
# configuration.
CROSSINGS = CONFIG
SIGNED_OFF = os.path.join(ROOT, "signoff", "odepix.limits.toml")
LEVEL_SHIFTER = ["delay_rise_ns", "delay_fall_ns", "low_pct", "high_pct", "rst_pct", "rails_ok", "rst_hold_ok"]
CSA = ["pm_deg", "csa_fc_hz", "lc_pm_deg", "mf_vds_max_mv"]
TABLES = {
    "ls_delay": ("ls_delay", LEVEL_SHIFTER, CROSSINGS),
    "ls_delay_signed_off": ("ls_delay", LEVEL_SHIFTER, SIGNED_OFF),
    "disc_delay": ("disc_delay", ["delay_rise_ns", "delay_fall_ns"], CROSSINGS),
    "pd_stb": ("pd_stb", ["pm_deg"], CROSSINGS),
    "csa_stb": ("csa_stb", CSA, CROSSINGS),
    "csa_stb_extracted": ("csa_stb", CSA, CROSSINGS),
    "shaper_stb": ("shaper_stb", ["pm_deg", "blh_pm_deg", "tpeak_ns", "ptrim_code"], CROSSINGS),
}

# The level shifter has no row, so its bench checks the rails and the override itself.
OWN_CHECKS = {
    "ls_delay.rails_ok": {"min": 1, "max": 1, "name": "Y and YB settle within 10 % of each rail"},
    "ls_delay.rst_hold_ok": {"min": 1, "max": 1, "name": "RST_N holds Y within 10 % of VDD"},
}

LINE = re.compile(r"^(\S+) (\S+)((?: [\w.]+=\S+)*): (.*)$")
FIGURE = re.compile(r"^([\w.]+)=(\S+)$")
HINT = re.compile(r"error|too small|singular|no unity|converge|stepping failed|transient op|aborted|timed out", re.I)


def limits():
    found = dict(OWN_CHECKS)
    for path in LIMIT_FILES:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if not row.get("stretch"):
                    found[row["figure"]] = row
    return found


def bound(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def meets(value, row):
    low, high = value
    return row.get("min", low) <= low and high <= row.get("max", high)


def number(text):
    """A printed figure, or the lowest and highest of one printed more than once (a..b)."""
    try:
        ends = [float(part) for part in text.split("..")]
    except ValueError:
        return None
    return (min(ends), max(ends)) if len(ends) in (1, 2) else None


def read_run(path):
    """Points of one signoff sim run: (at, figures or None, message)."""
    points = []
    status = None
    with open(path) as handle:
        for line in handle:
            line = line.rstrip()
            if line.startswith("exit = "):
                status = int(line.split("=")[1])
                continue
            match = LINE.match(line)
            if not match:
                continue
            at = match.group(3).strip()
            parts = match.group(4).split(", ")
            pairs = [FIGURE.match(part) for part in parts]
            if all(pairs) and all(number(pair.group(2)) is not None for pair in pairs):
                points.append((at, {pair.group(1): number(pair.group(2)) for pair in pairs}, ""))
            else:
                points.append((at, None, match.group(4)))
    return points, status


def log_excerpt(folder, message, limit=8):
    """The convergence notes and first errors of the run log that a failure names."""
    named = re.search(r"see (\S+/run\.log)", message)
    logs = [named.group(1)] if named else sorted(glob.glob(os.path.join(folder, "spec", "*", "*", "run.log")))
    lines = []
    for log in logs:
        if not os.path.exists(log):
            continue
        with open(log, errors="replace") as handle:
            for line in handle:
                line = line.strip()
                if HINT.search(line) and not line.startswith("OSDI") and line not in lines:
                    lines.append(line)
    return lines[:limit]


def point_log(folder, bench, corner, at):
    name = "_".join([corner] + [part.replace("=", "_") for part in at.split()])
    return os.path.join(folder, "spec", bench, name, "run.log")


def start_note(log):
    """How the hardest operating point of a run was found. A transient op can end away from
    the circuit's operating point, so its figures need a look."""
    if not os.path.exists(log):
        return "no log"
    with open(log, errors="replace") as handle:
        text = handle.read()
    if "Transient op started" in text:
        return "transient op"
    if "stepping" in text:
        return "stepping"
    return "Newton"


def fmt(value):
    low, high = value
    if low != high:
        return f"{single(low)} to {single(high)}"
    return single(low)


def single(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    if abs(value) >= 1e4 or abs(value) < 1e-2:
        return f"{value:.3g}"
    return f"{value:.2f}"


def main(root):
    with open(CONFIG, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    rows = limits()
    with open(os.path.join(root, "date")) as handle:
        date = handle.read().strip()

    out = []
    out.append("Generated by benches/corners_report.py from the runs of `make corners`; rerun that target")
    out.append("rather than editing this file.")
    out.append("")
    out.append("# Corner crossings")
    out.append("")
    out.append("The signed-off corners pair slow devices with slow passives and low supplies, and fast with")
    out.append("fast. We also ran each block's short bench once at the crossings that the specification's")
    out.append("ranges allow (3.0 to 3.6 V, 1.08 to 1.32 V on VDDD, -20 to 85 C, either passive corner")
    out.append("against either device corner). These runs are not part of CI and no row judges them.")
    out.append(f"They were made on {date} by `make corners`, which calls")
    out.append("`signoff sim benches/crossings.toml BENCH --corner CROSSING -j 1` for every bench and crossing.")
    out.append("Every figure comes from the schematic, except in the table csa_stb_extracted. That table")
    out.append("is the same bench on the CSA core as signoff extracts it from build/gds/odepix_csa.gds,")
    out.append("with the first shaper stage as a schematic, from benches/crossings_csa.toml. The table")
    out.append("ls_delay_signed_off is the level-shifter bench at the signed-off corners, from")
    out.append("signoff/odepix.toml, because that bench is new and no row runs it.")
    out.append("")
    out.append("## Crossings")
    out.append("")
    out.append("| Crossing | Devices | VDD (V) | VDDD (V) | Temperature (C) | rhigh, cmim, HBT |")
    out.append("|---|---|---|---|---|---|")
    for corner in corners:
        passives = corner.get("res", "typ")
        out.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.1f} | "
                   f"{corner.get('params', {}).get('vddd', '')} | {corner['temp']:g} | {passives} |")
    out.append("")
    out.append("Note that csa_stb starts from an operating-point table that picks its process from VDD alone")
    out.append("(ss below 3.15 V, ff above 3.45 V), so ff_hot_3v0 starts from the ss point and ss_cold_3v6")
    out.append("from the ff point.")
    out.append("")
    out.append("The column Operating point says how ngspice found the hardest operating point of each run:")
    out.append("by Newton from the start, by gmin or source stepping, or by the transient fallback. A figure")
    out.append("after the transient fallback needs a look, because that fallback can end away from the")
    out.append("circuit's operating point. A figure in bold misses its limit.")

    failures = []
    for table, (bench, figures, config) in TABLES.items():
        with open(config, "rb") as handle:
            table_corners = tomllib.load(handle)["corner"]
        out.append("")
        out.append(f"## {table}")
        out.append("")
        judged = [name for name in figures if f"{bench}.{name}" in rows]
        if judged:
            out.append("Limits:")
            out.append("")
            for name in judged:
                row = rows[f"{bench}.{name}"]
                unit = f" {row['unit']}" if row.get("unit") else ""
                label = row.get("name", "")
                source = "bench check" if f"{bench}.{name}" in OWN_CHECKS else f"row {label}"
                if f"{bench}.{name}" in OWN_CHECKS:
                    out.append(f"- {name}: {label} ({source})")
                else:
                    out.append(f"- {name}: {bound(row)}{unit} ({source})")
            out.append("")
        out.append("| Crossing | Point | " + " | ".join(figures) + " | Operating point | Result |")
        out.append("|---|---|" + "---|" * len(figures) + "---|---|")
        for corner in table_corners:
            name = corner["name"]
            folder = os.path.join(root, table, name)
            path = folder + ".txt"
            if not os.path.exists(path):
                out.append(f"| {name} | | " + " | " * len(figures) + " | not run |")
                failures.append((table, name, "not run", []))
                continue
            points, status = read_run(path)
            if not points:
                out.append(f"| {name} | | " + " | " * len(figures) + f" | failed, no figures (exit {status}) |")
                failures.append((table, name, f"no figures, exit {status}", log_excerpt(folder, "")))
                continue
            for at, values, message in points:
                if values is None:
                    cells = [""] * len(figures)
                    result = "failed, see below"
                    failures.append((table, f"{name} {at}".strip(), message, log_excerpt(folder, message)))
                else:
                    cells = []
                    missed = []
                    for figure in figures:
                        if figure not in values:
                            cells.append("not printed")
                            if f"{bench}.{figure}" in rows:
                                missed.append(figure)
                            continue
                        value = values[figure]
                        row = rows.get(f"{bench}.{figure}")
                        if row and not meets(value, row):
                            missed.append(figure)
                            cells.append(f"**{fmt(value)}**")
                        else:
                            cells.append(fmt(value))
                    result = "misses " + ", ".join(missed) if missed else "meets"
                    if missed:
                        failures.append((table, f"{name} {at}".strip(), result, []))
                start = start_note(point_log(folder, bench, name, at))
                out.append(f"| {name} | {at} | " + " | ".join(cells) + f" | {start} | {result} |")

    out.append("")
    out.append("## Failures")
    out.append("")
    if not failures:
        out.append("Every run finished and met every limit shown.")
    for bench, case, message, excerpt in failures:
        out.append(f"- {bench} at {case}: {message}")
        for line in excerpt:
            out.append(f"  - `{line}`")
    print("\n".join(out))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/corners")
