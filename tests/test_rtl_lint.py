"""Lint of both controllers in Verilator and in Yosys with read_slang"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TOPS = ["benilo_rx", "benilo_tx"]
UNUSED = ROOT / "tests" / "cases" / "rtl_lint_unused.sv"


def rtl_files():
    files = sorted(p for p in RTL.glob("*.sv") if p.name != "benilo_pkg.sv")
    return [RTL / "benilo_pkg.sv"] + files


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def verilator_warnings(files, top):
    """Warnings and errors of verilator --lint-only -Wall, with its exit status."""
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", top]
                            + [str(p) for p in files], capture_output=True, text=True)
    output = result.stdout + result.stderr
    return result.returncode, re.findall(r"^%(?:Warning|Error)\S*", output, re.M)


def yosys_warnings(files, top):
    """Warnings and errors of read_slang and the hierarchy check, with the exit status."""
    script = (f"read_slang {' '.join(str(p) for p in files)} --top {top}; "
              f"hierarchy -check -top {top}")
    result = subprocess.run([tool("yosys"), "-p", script], capture_output=True, text=True)
    output = result.stdout + result.stderr
    found = [line for line in output.splitlines()
             if re.search(r"\bwarning\b|\berror\b", line, re.I)
             and not re.search(r"\b0 errors, 0 warnings\b", line)]
    return result.returncode, found


@pytest.mark.parametrize("top", TOPS)
def test_verilator_clean(top):
    status, warnings = verilator_warnings(rtl_files(), top)
    assert status == 0 and not warnings, f"{top}: {warnings}"


@pytest.mark.parametrize("top", TOPS)
def test_yosys_slang_clean(top):
    status, warnings = yosys_warnings(rtl_files(), top)
    assert status == 0 and not warnings, f"{top}: {warnings}"


def test_no_lint_pragmas():
    for path in rtl_files():
        assert "lint_off" not in path.read_text(), f"{path.name} turns a lint check off"


def test_checks_catch_an_unused_signal():
    status, warnings = verilator_warnings([UNUSED], "rtl_lint_unused")
    assert status != 0 and any("UNUSED" in w for w in warnings)


def test_checks_fail_on_a_missing_file():
    status, _ = verilator_warnings([RTL / "missing.sv"], "missing")
    assert status != 0
    status, found = yosys_warnings([RTL / "missing.sv"], "missing")
    assert status != 0 or found
