"""Waveform reading and the primitive measures used by every bench."""

from dataclasses import dataclass

import numpy as np


class MeasureError(RuntimeError):
    """A measure that cannot be made from the data given."""


@dataclass
class Waveforms:
    time: np.ndarray
    signals: dict

    def __getitem__(self, name):
        try:
            return self.signals[name]
        except KeyError:
            raise MeasureError(f"signal {name} not in the data (have {sorted(self.signals)})") from None


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(header) < 2:
        raise MeasureError(f"{path}: no vector names in the first line")
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a row that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data that is not finite")
    names = [name.lower() for name in header[1:]]
    return Waveforms(data[:, 0], {name: data[:, column + 1] for column, name in enumerate(names)})


def window(time, start, stop):
    selected = (time >= start) & (time <= stop)
    if np.count_nonzero(selected) < 3:
        raise MeasureError(f"fewer than three samples between {start:g} and {stop:g} s")
    return selected


def extremum(time, value, start, stop, polarity):
    """Time and value of the largest excursion in a window: the maximum for
    polarity +1, the minimum for -1. A parabola through the three samples
    around the extreme refines both."""
    if polarity not in (1, -1):
        raise MeasureError(f"polarity must be 1 or -1, not {polarity}")
    selected = np.flatnonzero(window(time, start, stop))
    segment = polarity * value[selected]
    index = int(np.argmax(segment))
    peak_time = time[selected[index]]
    peak_value = value[selected[index]]
    if 0 < index < len(selected) - 1:
        t0, t1, t2 = time[selected[index - 1 : index + 2]]
        v0, v1, v2 = segment[index - 1 : index + 2]
        denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
        if denominator != 0:
            a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
            b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
            if a < 0:
                vertex = -b / (2 * a)
                if t0 <= vertex <= t2:
                    c = v1 - a * t1 * t1 - b * t1
                    peak_time = vertex
                    peak_value = polarity * (a * vertex * vertex + b * vertex + c)
    return float(peak_time), float(peak_value)


def crossings(time, value, level, edge):
    """Times at which value crosses level, rising (edge +1) or falling (-1),
    linearly interpolated."""
    if edge not in (1, -1):
        raise MeasureError(f"edge must be 1 or -1, not {edge}")
    above = edge * (value - level) > 0
    indices = np.flatnonzero(~above[:-1] & above[1:])
    result = []
    for index in indices:
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        result.append(float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return result


def value_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{when:g} s is outside the data ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, value))


def mean_over(time, value, start, stop):
    selected = window(time, start, stop)
    return float(np.trapezoid(value[selected], time[selected]) / (time[selected][-1] - time[selected][0]))


def integral(time, value, start, stop):
    selected = window(time, start, stop)
    return float(np.trapezoid(value[selected], time[selected]))


def recovery_time(time, out, baseline, start, stop, band):
    """Time from start until out last leaves baseline +- band before stop."""
    selected = (time >= start) & (time < stop)
    outside = selected & (abs(out - baseline) > band)
    if not outside.any():
        raise MeasureError("the overload never left the band")
    last = time[outside][-1]
    if last >= time[selected][-1]:
        raise MeasureError(f"not back within {band * 1e3:g} mV by {(stop - start) * 1e6:.1f} us")
    return last - start


def require_settled(time, value, start, stop, tolerance, what):
    """Fail unless value's peak-to-peak spread over [start, stop] is within tolerance;
    a figure taken from a circuit still moving off its operating point is void."""
    selected = window(time, start, stop)
    spread = float(value[selected].max() - value[selected].min())
    if spread > tolerance:
        raise MeasureError(f"{what} moves by {spread * 1e3:.2f} mV before the event: not settled")
    return spread


def read_raw(path):
    """Read a real-valued ngspice binary raw file (the plot that 'write' saves)."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        key, _, value = line.partition(":")
        if key == "Variables":
            # tab-separated: index, name (which may hold spaces), type
            names = [entry.split("\t")[2].lower() for entry in header[number + 1 :] if len(entry.split("\t")) >= 4]
            break
        fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise MeasureError(f"{path}: only real plots are read, not {fields.get('Flags')!r}")
    if len(names) != count or count < 2:
        raise MeasureError(f"{path}: {count} variables announced, {len(names)} named")
    body = data[marker + len(b"Binary:\n") :]
    if len(body) != 8 * count * points or points < 2:
        raise MeasureError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: data that is not finite")
    # a model may give two sources one name; the second becomes NAME#2
    signals = {}
    for column, name in enumerate(names[1:], 1):
        key, copy = name, 1
        while key in signals:
            copy += 1
            key = f"{name}#{copy}"
        signals[key] = values[:, column].copy()
    return Waveforms(values[:, 0].copy(), signals)
