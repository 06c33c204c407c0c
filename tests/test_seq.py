import os
import re
import subprocess

from conftest import ROOT


def test_rearm_and_strobe_cases(tmp_path):
    binary = tmp_path / "seq_cases.vvp"
    sources = [os.path.join(ROOT, "rtl", "odepix_seq.sv"), os.path.join(ROOT, "tests", "seq_cases_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "seq_cases_tb", *sources], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    summary = re.search(r"seq_cases: (\d+) checks, (\d+) failures", result.stdout)
    assert summary, result.stdout
    assert int(summary.group(1)) >= 9
    assert int(summary.group(2)) == 0, result.stdout
