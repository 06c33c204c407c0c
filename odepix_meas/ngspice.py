"""Running ngspice from a command bench, in the folder that signoff gives it."""

import os
import re
import subprocess

from .wave import MeasureError

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def write_spiceinit(folder):
    """One thread and the kit's compiled models for every ngspice run in folder."""
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        for name in OSDI:
            handle.write(f"osdi {os.path.join(osdi, name)}\n")


def resolved(root, text):
    """Bench text with its includes inlined and its paths made absolute, as signoff does for a
    deck bench."""
    text = text.replace("$ROOT", root)
    for included in re.findall(r"^\.include benches/(\S+)", text, flags=re.M):
        with open(os.path.join(root, "benches", included)) as handle:
            text = text.replace(f".include benches/{included}", resolved(root, handle.read()))
    return re.sub(r"^\.include blocks/", f".include {root}/blocks/", text, flags=re.M)


def at_temperature(header, temp):
    """A model header's text with its one .temp line set to temp."""
    lines = re.findall(r"(?m)^\.temp\s+\S+\s*$", header)
    if len(lines) != 1:
        raise MeasureError(f"the model header has {len(lines)} .temp lines, one expected")
    return re.sub(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}", header)


def run_deck(folder, name, deck):
    """Write deck as folder/NAME.sp, run it there, and fail on any ngspice error.
    Returns the log's text."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    problems = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal"))]
    if status.returncode != 0 or problems:
        raise MeasureError(f"ngspice failed on {name} ({status.returncode}): {problems[:3]}; see {log}")
    return text


class Run:
    """One command-bench run: its folder, the corner's model header and the
    leaf cells, as signoff sets them in the environment."""

    def __init__(self):
        try:
            self.folder = os.environ["SIGNOFF_DIR"]
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
        except KeyError as missing:
            raise MeasureError(f"{missing.args[0]} is not set: run this through signoff") from None
        self.root = os.getcwd()
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
        write_spiceinit(self.folder)

    def path(self, name):
        return os.path.join(self.folder, name)

    def project(self, name):
        return os.path.join(self.root, name)

    def simulate(self, name, body, header=None):
        """Write NAME.sp with the header (the corner's, or another model header file), the
        cells and body, run it, and fail on any ngspice error."""
        header = header or self.header
        return run_deck(self.folder, name, f"* {name}\n.include {header}\n.include {self.netlist}\n{body}\n.end\n")
