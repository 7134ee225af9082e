import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def test_summary_reads_the_count():
    log = "checks made: 11748\nfailures = 12\n$finish called at 58289500 (1ps)\n"
    assert logic.summary(log, "failures") == 12
    assert logic.summary("reset_unknowns = 0\n", "reset_unknowns") == 0


def test_summary_takes_only_its_own_name():
    log = "reset_unknowns = 3\nfailures = 5\n"
    assert logic.summary(log, "failures") == 5
    assert logic.summary(log, "reset_unknowns") == 3


@pytest.mark.parametrize("log", [
    "",
    "checks made: 11748\n",
    "failures =\n",
    "failures = 1x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 0\nfailures = 0\n",
    "  failures = 0\n",
])
def test_summary_refuses_a_missing_or_garbled_line(log):
    with pytest.raises(ValueError):
        logic.summary(log, "failures")


def test_checks_below_the_plan_fail():
    logic.enough_checks({"checks": 11750, "checks_planned": 11748})
    with pytest.raises(ValueError, match="fewer than the 11748"):
        logic.enough_checks({"checks": 11747, "checks_planned": 11748})
    with pytest.raises(ValueError, match="plans no checks"):
        logic.enough_checks({"checks": 0, "checks_planned": 0})


def test_bench_fails_without_its_sources(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], cwd=tmp_path, env=env,
                          capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert "failures =" not in done.stdout
