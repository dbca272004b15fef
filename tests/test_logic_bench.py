"""Logic bench: reading the testbench's output, and the reset test's count"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def test_case_pass_and_fail_are_read():
    passed = "benilo_tb: case nominal at 0.0 us\ncase nominal: pass\nfailures = 0\ncases = 1\n"
    assert logic.parse_case("nominal", passed) == ("nominal", True, "")
    failed = "case train: FAIL broken lane 5, expected 3\nfailures = 1\ncases = 1\n"
    assert logic.parse_case("train", failed) == ("train", False, "broken lane 5, expected 3")


def test_incomplete_or_garbled_runs_are_refused():
    # No figures, the wrong case, two verdicts, and figures that contradict the verdict
    assert logic.parse_case("nominal", "case nominal: pass\n") is None
    assert logic.parse_case("nominal", "case train: pass\nfailures = 0\ncases = 1\n") is None
    twice = "case nominal: pass\ncase nominal: pass\nfailures = 0\ncases = 1\n"
    assert logic.parse_case("nominal", twice) is None
    assert logic.parse_case("nominal", "case nominal: pass\nfailures = 1\ncases = 1\n") is None
    assert logic.parse_case("nominal", "case nominal: maybe\nfailures = 0\ncases = 1\n") is None


def test_reset_test_counts_unknown_bits(tmp_path):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not installed")
    stub = ROOT / "tests" / "cases" / "reset_stub.sv"
    bench = ROOT / "benches" / "logic" / "reset_tb.sv"
    subprocess.run(["iverilog", "-g2012", "-o", "stub.vvp", "-s", "reset_tb", str(stub),
                    str(bench)], cwd=tmp_path, check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", "stub.vvp"], cwd=tmp_path, check=True,
                            capture_output=True, text=True)
    assert "unknown_outputs = 3" in result.stdout.splitlines()


def test_missing_parameter_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), str(tmp_path),
                             "--params", str(tmp_path / "missing.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "missing" in result.stderr
