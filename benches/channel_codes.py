"""Write benches/channel_codes.inc from signoff sim runs at 27 C:
python3 benches/channel_codes.py OUT... > benches/channel_codes.inc

Each OUT is a folder that signoff sim wrote for the calibrate bench or the shaper_stb bench, at
tt, ss or ff and --at temp=27. A process takes the codes that the calibrate bench confirmed with
a held run at positive polarity. Where it has none, its peaking-time code is the shaper_stb
search and its gain code stays at the nominal 4."""

import glob
import os
import re
import sys
import textwrap

SUPPLY = {"ss": 3.0, "tt": 3.3, "ff": 3.6}
NOMINAL_GAIN_CODE = 4


class CodeError(RuntimeError):
    pass


def corner_of(text, where):
    """Process, temperature and vdd of a run, from its model header."""
    process = re.search(r"cornerMOShv\.lib mos_(\w+)", text)
    temp = re.search(r"^\.temp (\S+)", text, flags=re.M)
    vdd = re.search(r"^\.param vdd=(\S+)", text, flags=re.M)
    if not (process and temp and vdd):
        raise CodeError(f"{where}: no process, temperature or vdd in the header")
    process, temp, vdd = process.group(1), float(temp.group(1)), float(vdd.group(1))
    if process not in SUPPLY or abs(vdd - SUPPLY[process]) > 1e-6:
        raise CodeError(f"{where}: process {process} at {vdd} V is not a corner's")
    if temp != 27:
        raise CodeError(f"{where}: run at {temp:g} C, the trim is made at 27 C")
    return process


def figures(text, where):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, flags=re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise CodeError(f"{where}: {name} = {value} is not a number") from None
    for name in ("ptrim_code", "gain_code"):
        if name in found and not (found[name].is_integer() and found[name] >= 0):
            raise CodeError(f"{where}: {name} = {found[name]:g} is not a code")
    return found


def read_runs(folders):
    """Per process: the calibrate bench's figures by polarity, and the shaper_stb codes."""
    gain, search = {}, {}
    for folder in folders:
        runs = sorted(glob.glob(os.path.join(folder, "spec", "calibrate", "*", "header.spice")))
        runs += sorted(glob.glob(os.path.join(folder, "spec", "shaper_stb", "*", "run.sp")))
        if not runs:
            raise CodeError(f"{folder}: no calibrate or shaper_stb run")
        for path in runs:
            run = os.path.dirname(path)
            with open(path) as handle:
                text = handle.read()
            process = corner_of(text, run)
            if path.endswith("header.spice"):
                polarity = re.search(r"^\.param pol=(\S+)", text, flags=re.M)
                if not polarity:
                    raise CodeError(f"{run}: no polarity in the header")
                with open(os.path.join(run, "command.log")) as handle:
                    log = handle.read()
                found = figures(log, run)
                error = re.findall(r"^calibrate: (.*)$", log, flags=re.M)
                if error:
                    reason = error[-1].split("; see ")[0]
                    found["error"] = re.sub(r" \(\d+\): \['Error: ([^']*)'.*", r": \1", reason)
                gain.setdefault(process, {})[int(float(polarity.group(1)))] = found
            else:
                with open(os.path.join(run, "run.log")) as handle:
                    found = figures(handle.read(), run)
                if "ptrim_code" not in found:
                    raise CodeError(f"{run}: shaper_stb printed no ptrim_code")
                search.setdefault(process, set()).add(int(found["ptrim_code"]))
    return gain, search


def choose(gain, search):
    """Codes and a note for each process."""
    codes = {}
    for process in SUPPLY:
        runs = gain.get(process, {})
        confirmed = {polarity: run for polarity, run in runs.items() if "gain_mv_fc" in run and "ptrim_code" in run}
        if 1 in confirmed:
            positive = confirmed[1]
            peaking, gain_code = int(positive["ptrim_code"]), int(positive["gain_code"])
            note = f"Calibration, pol 1: {positive['gain_mv_fc']:.2f} mV/fC held, peak at {positive['tpeak_ns']:.0f} ns."
            negative = confirmed.get(-1)
            if negative is None:
                note += " Pol -1 confirmed no codes."
            elif (int(negative["ptrim_code"]), int(negative["gain_code"])) != (peaking, gain_code):
                note += f" Pol -1 chose ptrim {int(negative['ptrim_code'])} and gtrim {int(negative['gain_code'])}, and pol 1 is taken."
            else:
                note += f" Pol -1 chose the same codes ({negative['gain_mv_fc']:.2f} mV/fC, {negative['tpeak_ns']:.0f} ns)."
        elif len(search.get(process, ())) == 1:
            (peaking,) = search[process]
            gain_code = NOMINAL_GAIN_CODE
            reasons = sorted({run.get("error", "no figures") for run in runs.values()})
            failed = f" ({'; '.join(reasons)})" if reasons else ""
            note = f"The calibration confirmed no codes{failed}, so ptrim is the shaper_stb search and gtrim the nominal."
        elif process in search:
            raise CodeError(f"{process}: the shaper_stb runs chose {sorted(search[process])}")
        else:
            raise CodeError(f"{process}: neither a confirmed calibrate run nor a shaper_stb search at 27 C")
        codes[process] = (peaking, gain_code, note)
    return codes


def expression(codes, index):
    value = {process: codes[process][index] for process in SUPPLY}
    return f"{{vdd < 3.15 ? {value['ss']} : vdd > 3.45 ? {value['ff']} : {value['tt']}}}"


def main(folders):
    codes = choose(*read_runs(folders))
    print("* Generated by benches/channel_codes.py (make codes) from signoff sim runs at 27 C. Do not edit.")
    print("* The codes of a trim made once at 27 C, picked by the corner's vdd.")
    for process in SUPPLY:
        peaking, gain_code, note = codes[process]
        lines = textwrap.wrap(f"{process}: ptrim {peaking}, gtrim {gain_code}. {note}", 94)
        print("\n".join(["* " + lines[0]] + ["*   " + line for line in lines[1:]]))
    print(f".param ptrim_code={expression(codes, 0)}")
    print(f".param gtrim_code={expression(codes, 1)}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: channel_codes.py OUT... > benches/channel_codes.inc")
    try:
        main(sys.argv[1:])
    except (CodeError, OSError, KeyError) as error:
        sys.exit(f"channel_codes: {error}")
