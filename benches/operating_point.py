"""Operating points of a rig at each process and temperature, found by continuation from
the typical one, and the .nodeset table that its benches include:

    python3 benches/operating_point.py channel|sequenced|csa [--jobs N]

At each process the rig is first solved at 3.3 V and 27 C from the typical point, the
supply is then swept to the process's corner voltage and the temperature to -20, 27 and
85 C, and the end of each sweep is solved by Newton alone. The table picks the process
from vddd, moves each node with the supply and interpolates in temperature, so every
bench starts from its own corner's point. Rerun it after any change to a circuit."""

import argparse
import csv
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.getcwd())

from odepix_meas.ngspice import run_deck, write_spiceinit  # noqa: E402
from odepix_meas.wave import MeasureError, read_raw  # noqa: E402

ROOT = os.getcwd()
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
TEMPERATURES = (-20, 27, 85)
START_VDD = 3.3

# process: MOS and diode corner, passive corner, supply, logic supply
PROCESSES = {
    "tt": ("tt", "typ", 3.3, 1.2),
    "ss": ("ss", "wcs", 3.0, 1.08),
    "ff": ("ff", "bcs", 3.6, 1.32),
}

# RIGS
# Each rig is one bench's deck. The supply sweep moves the named source; the edits make the
# other supplies and the thresholds follow it, so nothing crosses a trip point on the way.
# The sequenced rig is the channel in the state where the benches with the sequencer start:
# RST_N low and the sequencer's outputs low.
RIGS = {
    "channel": {
        "deck": "enc.sp",
        "table": "channel_nodeset.inc",
        "supply": "vdd",
        "prefixes": ("xchan.",),
        "nodes": {"in", "vbl", "holdp", "holdn", "iref", "tp", "vthp", "vthn", "discp", "discn", "pkfp", "pkfn"},
        "params": {},
        "code_logic": True,
        "edits": [
            (r"(?m)^vddin vddin_source 0 .*$", "evddin vddin_source 0 vdd_source 0 1"),
            (r"(?m)^vthp_set vthp_set 0 .*$", "bvthp_set vthp_set 0 v=v(vdd_source)/2+{vth_offset}"),
            (r"(?m)^vthn_set vthn_set 0 .*$", "bvthn_set vthn_set 0 v=v(vdd_source)/2-{vth_offset}"),
        ],
    },
    "csa": {
        "deck": "csa_stb.sp",
        "table": "csa_nodeset.inc",
        "supply": "vsup",
        "prefixes": ("xcsa.", "xs1."),
        "nodes": {"in", "vref1", "pz", "s1out", "tee", "nb", "pb"},
        "params": {"cdet_pf": 1.5},
        "code_logic": False,
        "edits": [(r"(?m)^vcsa vddcsa 0 .*$", "evcsa vddcsa 0 vdd 0 1")],
    },
}

RIGS["sequenced"] = dict(
    RIGS["channel"],
    table="sequenced_nodeset.inc",
    edits=RIGS["channel"]["edits"]
    + [
        (r"(?m)^vrstp rstp 0 .*$", "vrstp rstp 0 0"),
        (r"(?m)^vrstn rstn 0 .*$", "vrstn rstn 0 0"),
        (r"(?m)^vrst_n rst_n 0 .*$", "vrst_n rst_n 0 0"),
    ],
)


def cells():
    with open(os.path.join(ROOT, "signoff", "odepix.toml"), "rb") as handle:
        library = tomllib.load(handle)["library"]
    return [os.path.join(ROOT, library["schematic"].format(cell=cell)) for cell in library["cells"]]


def resolved(name):
    """A bench deck with its includes inlined, its nodesets and control section removed."""
    with open(os.path.join(ROOT, "benches", name)) as handle:
        text = handle.read()
    for included in re.findall(r"(?m)^\.include benches/(\S+)", text):
        inner = "" if included.endswith("nodeset.inc") else resolved(included)
        text = text.replace(f".include benches/{included}", inner)
    text = re.sub(r"(?m)^\.include blocks/", f".include {ROOT}/blocks/", text)
    text = re.sub(r"(?ms)^\.control.*?^\.endc\s*$", "", text)
    text = re.sub(r"(?m)^\.nodeset.*\n(\+.*\n)*", "", text)
    return re.sub(r"(?m)^\.end\s*$", "", text)


def rig_body(rig):
    text = resolved(rig["deck"]).split("\n", 1)[1]
    for pattern, replacement in rig["edits"]:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise MeasureError(f"{rig['deck']}: {count} lines match {pattern!r}")
    return text


def header(process, temperature, vdd):
    mos, passive, _, vddd = PROCESSES[process]
    models = os.path.join(MODELS, "models")
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{mos}",
        f".lib {models}/cornerMOShv.lib mos_{mos}",
        f".lib {models}/cornerRES.lib res_{passive}",
        f".lib {models}/cornerCAP.lib cap_{passive}",
        f".lib {models}/cornerHBT.lib hbt_{passive}",
        f".lib {models}/cornerDIO.lib dio_{mos}",
        ".option seed=1 method=gear reltol=1e-4",
        f".temp {temperature}",
        f".param vdd={vdd} vddd={vddd}",
    ]
    return "\n".join(lines + [f".include {path}" for path in cells()]) + "\n"


# Inner nodes of the kit's capacitor and resistor subcircuits. They are left out because
# a drawn block's extracted devices carry other names, and a nodeset on a missing node
# inside a {} expression stops ngspice.
KIT_INNER = ("1", "dt")


# The shaper's code logic is guessed from the bench's gain and peaking-time codes instead,
# because Newton failed from guesses taken at another code (gain code 0 at ff and 27 C,
# peaking-time code 2 at tt). The switched plates and the NAND stacks converge without one.
CODE_NODES = re.compile(r"^xchan\.xshaper\.xcore\.(g[0-2]b|pt[0-3]b|ctp[0-3]|c4p[0-3]|c3p[0-3]|xt[0-7]\..*)$")


def bit(code, index):
    return f"(floor({code}/{2 ** index})-2*floor({code}/{2 ** (index + 1)}))"


def code_guesses():
    core = "xchan.xshaper.xcore"
    guesses = [f"v({core}.g{index}b)={{vdd*(1-{bit('gtrim_code', index)})}}" for index in range(3)]
    guesses += [f"v({core}.pt{index}b)={{vdd*(1-{bit('ptrim_code', index)})}}" for index in range(4)]
    for tap in range(8):
        guesses.append(f"v({core}.xt{tap}.sel)={{gtrim_code=={tap} ? vdd : 0}}")
        guesses.append(f"v({core}.xt{tap}.selb)={{gtrim_code=={tap} ? 0 : vdd}}")
    return guesses


def kept(rig, node):
    if "#" in node or node.rsplit(".", 1)[-1] in KIT_INNER or CODE_NODES.match(node):
        return False
    return node.startswith(rig["prefixes"]) or node in rig["nodes"]


def nodeset_lines(rig, values):
    entries = [f"v({node})={value:.6f}" for node, value in sorted(values.items()) if kept(rig, node)]
    if rig["code_logic"]:
        entries += code_guesses()
    return "".join(".nodeset " + " ".join(entries[start : start + 4]) + "\n" for start in range(0, len(entries), 4))


def simulate(folder, name, deck):
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)
    run_deck(folder, name, deck)


def last_point(path):
    wave = read_raw(path)
    return {name[2:-1]: float(value[-1]) for name, value in wave.signals.items() if name.startswith("v(")}


def dump_values(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\S+) = (\S+)$", line.strip())
            if match and not match.group(1).startswith(("v(", "i(")) and "#" not in match.group(1):
                values[match.group(1)] = float(match.group(2))
    if not values:
        raise MeasureError(f"{path}: no node voltages")
    return values


def solve(rig, folder, name, top, body, guess, analysis, ladder=False):
    """Newton alone from the guess, then the analysis; returns the last point's node voltages.
    With the ladder a failed Newton is followed by gmin and source stepping, and then by a
    pseudo-transient whose end is solved by Newton again."""
    params = "".join(f".param {key}={value}\n" for key, value in rig["params"].items())
    if analysis:
        finish = [analysis, f"write {name}.raw"]
    else:
        finish = ["op", f"print all > {name}.txt"]
    attempts = [("", "optran 1 0 0 1n 2n 0")]
    if ladder:
        attempts += [("_stepping", "optran 1 1 1 1n 2n 0"), ("_transient", "optran 0 0 0 10n 100u 0")]
    for suffix, optran in attempts:
        deck = f"* {name}{suffix}\n" + top + params + body + nodeset_lines(rig, guess)
        deck += "\n".join([".control", optran] + [line.replace(name, name + suffix) for line in finish] + [".endc", ".end"]) + "\n"
        try:
            simulate(folder, name + suffix, deck)
        except MeasureError:
            if suffix == attempts[-1][0]:
                raise
            continue
        if analysis:
            return last_point(os.path.join(folder, f"{name}{suffix}.raw"))
        values = dump_values(os.path.join(folder, f"{name}{suffix}.txt"))
        if suffix == "_transient":
            return solve(rig, folder, name + "_newton", top, body, values, None)
        return values


def rail_share(value):
    """Which of vss, vdd/2 and vdd (0, 0.5 or 1 of the supply) a typical level lies nearest."""
    return min((0.0, 0.5, 1.0), key=lambda share: abs(value - share * START_VDD))


def shifted(values, vdd):
    """The typical point moved to another supply: each node keeps its distance from the
    nearest of vss, vdd/2 and vdd."""
    return {node: value + rail_share(value) * (vdd - START_VDD) for node, value in values.items()}


def process_points(rig, process, start, body, base, own=None):
    """The three temperatures at one process. Newton is tried first at the process's own
    supply from the last table's point of that process, where the table has one, then from
    the typical point moved to it, then at 3.3 V with a supply sweep, and last with the
    fallbacks of the ladder."""
    _, _, vdd, _ = PROCESSES[process]
    folder = os.path.join(base, process)
    top = header(process, 27, vdd)
    room = None
    if own:
        try:
            room = solve(rig, folder, "t27_own", top, body, own, None)
        except MeasureError:
            pass
    try:
        room = room or solve(rig, folder, "t27", top, body, shifted(start, vdd), None)
    except MeasureError:
        guess = solve(rig, folder, "start", header(process, 27, START_VDD), body, start, None, ladder=True)
        step = 0.02 if vdd > START_VDD else -0.02
        guess = solve(rig, folder, "supply", top, body, guess, f"dc {rig['supply']} {START_VDD} {vdd} {step}")
        room = solve(rig, folder, "t27_swept", top, body, guess, None)
    points = {27: room}
    for temperature in (85, -20):
        step = 3 if temperature > 27 else -3
        swept = solve(rig, folder, f"sweep{temperature}", top, body, room, f"dc temp 27 {temperature} {step}")
        points[temperature] = solve(rig, folder, f"t{temperature}", header(process, temperature, vdd), body, swept, None)
    return process, points


def interpolated(values):
    """A value of temper from its three points, linear on each side of 27 C."""
    cold, room, hot = (values[temperature] for temperature in TEMPERATURES)
    below = f"{room:.6f}+({(room - cold) / 47:.8f})*(optemp-27)"
    above = f"{room:.6f}+({(hot - room) / 58:.8f})*(optemp-27)"
    return f"(optemp<27 ? {below} : {above})"


def write_table(rig, points, path):
    nodes = sorted(set.intersection(*(set(points[p][t]) for p in PROCESSES for t in TEMPERATURES)))
    nodes = [node for node in nodes if kept(rig, node)]
    with open(path.replace(".inc", ".csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["node"] + [f"{p}_{t}" for p in PROCESSES for t in TEMPERATURES])
        for node in nodes:
            writer.writerow([node] + [f"{points[p][t][node]:.6f}" for p in PROCESSES for t in TEMPERATURES])
    write_include(rig, path)


def write_include(rig, path):
    """The .nodeset table from the operating points in the .csv beside it."""
    columns = [f"{p}_{t}" for p in PROCESSES for t in TEMPERATURES]
    try:
        with open(path.replace(".inc", ".csv")) as handle:
            rows = list(csv.DictReader(handle))
        for row in rows:
            for column in columns:
                float(row[column])
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path.replace('.inc', '.csv')}: no full table of operating points ({error!r})") from None
    if not rows:
        raise MeasureError(f"{path.replace('.inc', '.csv')}: no nodes")
    name = os.path.basename(path)
    with open(path, "w") as handle:
        handle.write(f"* Generated by benches/operating_point.py from {name.replace('.inc', '.csv')}, the converged\n")
        handle.write("* operating points at tt 3.3 V, ss 3.0 V and ff 3.6 V, each at -20, 27 and 85 C.\n")
        handle.write("* The process is taken from vddd, and a supply other than the process's own moves each\n")
        handle.write("* node with the nearest of vss, vdd/2 and vdd.\n")
        handle.write("* Every bench sets optemp to its own temperature before its first analysis\n")
        handle.write("* (alterparam optemp = $temp, then reset), since .nodeset cannot read temper.\n")
        handle.write(".param optemp=27\n")
        for row in (row for row in rows if kept(rig, row["node"])):
            share = rail_share(float(row["tt_27"]))
            tt, ss, ff = (
                f"{interpolated({t: float(row[f'{p}_{t}']) for t in TEMPERATURES})}+{share}*(vdd-{PROCESSES[p][2]})"
                for p in ("tt", "ss", "ff")
            )
            handle.write(f".nodeset v({row['node']})={{vddd<1.14 ? {ss} : (vddd>1.26 ? {ff} : {tt})}}\n")
        if rig["code_logic"]:
            handle.writelines(f".nodeset {guess}\n" for guess in code_guesses())


def typical_start(table, process="tt"):
    """A process's point at 27 C from the last table; the typical one starts every continuation."""
    path = table.replace(".inc", ".csv")
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing: no typical point to start from")
    with open(path) as handle:
        return {row["node"]: float(row[f"{process}_27"]) for row in csv.DictReader(handle)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("rig", choices=sorted(RIGS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--table-only", action="store_true", help="rewrite the .inc from its .csv")
    arguments = parser.parse_args()
    rig = RIGS[arguments.rig]
    table = os.path.join(ROOT, "benches", rig["table"])
    if arguments.table_only:
        write_include(rig, table)
        return
    base = os.path.join(ROOT, "build", "operating_point", arguments.rig)
    body = rig_body(rig)
    own = {process: typical_start(table, process) for process in PROCESSES}
    start = own["tt"]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        points = dict(pool.map(lambda process: process_points(rig, process, start, body, base, own[process]), PROCESSES))
    write_table(rig, points, table)
    for process in PROCESSES:
        for temperature in TEMPERATURES:
            value = points[process][temperature]
            print(f"{process} {temperature:>3} C: in = {value.get('in', float('nan')):.4f} V")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"operating_point: {error}")
