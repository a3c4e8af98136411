import os
import re
import subprocess

import pytest

from conftest import CASES


def band_minimum(deck, folder):
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    found = re.search(r"(?m)^rl_band_min_db\s*=\s*(\S+)", done.stdout)
    assert found, done.stdout
    return float(found[1])


def test_matched_dummy_reads_no_reflection(tmp_path):
    assert band_minimum(os.path.join(CASES, "s22_dummy50.sp"), tmp_path) > 40


def test_double_dummy_reads_a_third(tmp_path):
    assert band_minimum(os.path.join(CASES, "s22_dummy100.sp"), tmp_path) == pytest.approx(9.54, abs=0.01)
