"""Characterisation errors and result lines"""

import math
import os
import re
from pathlib import Path


class CharacterisationError(Exception):
    """A run or a figure that cannot give a parameter."""


def fail(message):
    raise CharacterisationError(message)


def read_result(row, count, stem):
    if len(row) != count + 1:
        fail(f"{stem}: result line {' '.join(row)} holds {len(row) - 1} values, expected {count}")
    try:
        values = [float(value) for value in row[1:]]
    except ValueError:
        fail(f"{stem}: result line {' '.join(row)} holds a non-number")
    if not all(math.isfinite(value) for value in values):
        fail(f"{stem}: result line {' '.join(row)} holds a non-finite value")
    return values


def spd_present():
    """Whether the bench netlist holds the spd subcircuit."""
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not netlist.is_file():
        return False
    return re.search(r"(?im)^\.subckt\s+spd\s", netlist.read_text()) is not None


def read_clock(stdout, stem, name):
    """The one clock crossing that a bisection session echoes, which must be positive."""
    clocks = [line.split() for line in stdout.splitlines() if line.startswith("clock ")]
    if len(clocks) != 1:
        fail(f"{stem}: {len(clocks)} clock lines")
    clock = read_result(clocks[0], 1, stem)[0]
    if clock <= 0:
        fail(f"{stem}: the {name} never rises")
    return clock
