import os
import sys

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "benches"))

import corners_report  # noqa: E402


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)


def test_figures_ranges_and_failures(tmp_path):
    path = tmp_path / "run.txt"
    write(path, "shaper_stb ss_hot_bcs stage=1.0: ctop=1.6013..1.6025, pm_deg=75.54, ptrim_code=15\n"
          "shaper_stb ss_hot_bcs stage=2.0: the measure fc found nothing; see x/run.log\n"
          "Not a sign-off. Schematic of odepix_samp\n"
          "exit = 1\n")
    points, status = corners_report.read_run(path)
    assert status == 1
    assert points[0][0] == "stage=1.0"
    assert points[0][1]["ctop"] == (1.6013, 1.6025)
    assert points[0][1]["pm_deg"] == (75.54, 75.54)
    assert points[1][1] is None
    assert "found nothing" in points[1][2]


def test_limits_are_the_rows():
    rows = corners_report.limits()
    assert rows["csa_stb.pm_deg"]["min"] == 55
    assert rows["shaper_stb.tpeak_ns"]["max"] == 1100
    assert rows["disc_delay.delay_rise_ns"]["max"] == 50
    assert corners_report.meets((56.0, 60.0), rows["pd_stb.pm_deg"])
    assert not corners_report.meets((54.9, 60.0), rows["pd_stb.pm_deg"])


def test_point_log_names_the_run(tmp_path):
    folder = tmp_path / "pd_stb" / "ss_cold_bcs"
    log = corners_report.point_log(str(folder), "pd_stb", "ss_cold_bcs", "phase=1.0 pol=-1.0")
    assert log.endswith(os.path.join("spec", "pd_stb", "ss_cold_bcs_phase_1.0_pol_-1.0", "run.log"))
    assert corners_report.start_note(log) == "no log"
