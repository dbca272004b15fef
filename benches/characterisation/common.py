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
