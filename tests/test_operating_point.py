import csv
import importlib.util
import os
import re

import pytest

from odepix_meas.wave import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("operating_point", os.path.join(ROOT, "benches", "operating_point.py"))
operating_point = importlib.util.module_from_spec(spec)
spec.loader.exec_module(operating_point)


def evaluate(expression, optemp, vdd=3.3, vddd=1.2):
    """An ngspice expression with parenthesised ternaries, evaluated in Python from the
    innermost group outwards."""
    names = {"optemp": optemp, "vdd": vdd, "vddd": vddd}

    def flat(text):
        if "?" not in text:
            return eval(text, names)
        condition, rest = text.split("?", 1)
        first, second = rest.split(":", 1)
        return eval(first, names) if eval(condition, names) else eval(second, names)

    text = expression.strip().strip("{}")
    group = re.compile(r"\(([^()]*)\)")
    while group.search(text):
        text = group.sub(lambda match: repr(flat(match.group(1))), text, count=1)
    return flat(text)


# TEMPERATURE TABLE

def test_interpolation_meets_its_three_points():
    expression = operating_point.interpolated({-20: 1.0, 27: 1.5, 85: 3.0})
    assert evaluate(expression, -20) == pytest.approx(1.0, abs=1e-6)
    assert evaluate(expression, 27) == pytest.approx(1.5, abs=1e-6)
    assert evaluate(expression, 85) == pytest.approx(3.0, abs=1e-6)


def test_interpolation_is_linear_on_each_side():
    expression = operating_point.interpolated({-20: 1.0, 27: 1.5, 85: 3.0})
    assert evaluate(expression, 3.5) == pytest.approx(1.25, abs=1e-6)
    assert evaluate(expression, 56) == pytest.approx(2.25, abs=1e-6)


# SUPPLY SHIFT

def test_shift_keeps_the_distance_from_the_nearest_rail():
    moved = operating_point.shifted({"top": 3.2, "middle": 1.6, "bottom": 0.3}, 3.0)
    assert moved["top"] == pytest.approx(2.9)
    assert moved["middle"] == pytest.approx(1.45)
    assert moved["bottom"] == pytest.approx(0.3)


def test_shift_upwards():
    moved = operating_point.shifted({"top": 3.2, "middle": 1.7}, 3.6)
    assert moved["top"] == pytest.approx(3.5)
    assert moved["middle"] == pytest.approx(1.85)


# TABLE FILES

def write_points(path, rows):
    columns = [f"{p}_{t}" for p in operating_point.PROCESSES for t in operating_point.TEMPERATURES]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["node"] + columns)
        writer.writerows(rows)


def test_include_picks_the_process_by_supply(tmp_path):
    values = [1.0, 1.1, 1.2, 2.0, 2.1, 2.2, 3.0, 3.1, 3.2]
    write_points(tmp_path / "rig_nodeset.csv", [["xchan.a"] + values])
    operating_point.write_include(operating_point.RIGS["channel"], str(tmp_path / "rig_nodeset.inc"))
    line = [row for row in (tmp_path / "rig_nodeset.inc").read_text().splitlines() if row.startswith(".nodeset")][0]
    expression = line.split("=", 1)[1]
    assert evaluate(expression, 27, 3.3, 1.2) == pytest.approx(1.1, abs=1e-6)
    assert evaluate(expression, 85, 3.0, 1.08) == pytest.approx(2.2, abs=1e-6)
    assert evaluate(expression, -20, 3.6, 1.32) == pytest.approx(3.0, abs=1e-6)


def test_include_moves_a_node_with_another_supply(tmp_path):
    # a node near vdd/2 at tt moves by half the supply step; one near vss stays
    write_points(tmp_path / "rig_nodeset.csv", [["xchan.mid"] + ["1.6"] * 9, ["xchan.low"] + ["0.4"] * 9])
    operating_point.write_include(operating_point.RIGS["channel"], str(tmp_path / "rig_nodeset.inc"))
    lines = [row for row in (tmp_path / "rig_nodeset.inc").read_text().splitlines() if row.startswith(".nodeset")]
    expressions = {line.split("(", 1)[1].split(")", 1)[0]: line.split("=", 1)[1] for line in lines}
    assert evaluate(expressions["xchan.mid"], 27, 3.6, 1.08) == pytest.approx(1.6 + 0.3, abs=1e-6)
    assert evaluate(expressions["xchan.low"], 27, 3.6, 1.08) == pytest.approx(0.4, abs=1e-6)


def test_garbled_table_fails(tmp_path):
    write_points(tmp_path / "rig_nodeset.csv", [["xchan.a", "1.0", "x"]])
    with pytest.raises(MeasureError):
        operating_point.write_include(operating_point.RIGS["channel"], str(tmp_path / "rig_nodeset.inc"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        operating_point.typical_start(str(tmp_path / "none_nodeset.inc"))


# BENCHES

def test_every_bench_on_a_table_sets_its_temperature():
    for name in os.listdir(os.path.join(ROOT, "benches")):
        if not name.endswith((".sp", ".py")) or name == "operating_point.py":
            continue
        text = open(os.path.join(ROOT, "benches", name)).read()
        on_table = any(rig in text for rig in ("channel_analog.inc", "channel_rig.inc", "nodeset.inc"))
        if not on_table or "uic" in text:
            continue
        control = text.split(".control", 1)[1]
        lines = [line.strip() for line in control.splitlines() if line.strip() and not line.startswith("*")]
        assert lines[:2] == ["alterparam optemp = $temp", "reset"], name
