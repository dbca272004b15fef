"""Characterisation errors, result lines, and the replay and bisection helpers that the slicer
and SPD characterisations share"""

import math
import os
import re
from pathlib import Path

import numpy as np

from lanedeck import EDGE, TRAN_STEP_TEXT, deck_epilogue, rising_times, run_ngspice


# The bisections replay their clock edge, recorded once through the deskew with its load, from
# this long before its mid-rail crossing, where it still sits at its low level.
REPLAY_LEAD = 400e-12


RECORD_TRAN_STEP = " 0 5.000e-12"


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


def record_clock(corner, stem, lines, nodes, stop, rises=1):
    """Clock waveforms of the recorded edges, run to stop, and the time at which the first node
    rises through mid-rail for the last time; it must rise the given number of times."""
    save = [f"v({node})" for node in nodes]
    lines = lines + [line.replace(TRAN_STEP_TEXT, RECORD_TRAN_STEP) if line.startswith(".tran")
                     else line for line in deck_epilogue(stop, save, f"{stem}.txt")]
    wave = run_ngspice(corner, stem, lines, f"{stem}.txt", save)
    crossings = rising_times(wave["time"], wave[save[0]], corner.vdd / 2)
    if len(crossings) != rises:
        fail(f"{stem}: {nodes[0]} rises {len(crossings)} times, not {rises}")
    return wave, float(crossings[-1])


def replay_sources(wave, nodes, start, stop):
    """Ideal PWL sources that replay the recorded nodes from start to stop, shifted to begin at
    time 0."""
    time = np.asarray(wave["time"], dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        fail(f"the recorded clock spans {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns, not "
             f"{start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    inside = time[(time > start) & (time < stop)]
    times = np.concatenate(([start], inside, [stop]))
    lines = []
    for node in nodes:
        volts = np.interp(times, time, wave[f"v({node})"])
        lines.append(f"Vreplay_{node} {node} 0 PWL(")
        lines += [f"+ {t - start:.6e} {v:.6f}" for t, v in zip(times, volts)]
        lines.append("+ )")
    return lines


def decision_instant(clock, rows, edge=EDGE):
    """Decision instant after the clock crossing from bisection rows (polarity, step, outcome).

    A step is taken when its outcome is positive. For each polarity every taken step must come
    before every step that was not, and the instant lies midway between the latest taken and the
    earliest missed step, at the source's mid-swing. The result is the mean over both polarities.
    """
    instants = []
    for polarity in (1, -1):
        taken = [step for sign, step, outcome in rows if sign == polarity and outcome > 0]
        missed = [step for sign, step, outcome in rows if sign == polarity and outcome <= 0]
        if not taken or not missed:
            fail(f"decision bisection for polarity {polarity:+d} has no bracket")
        if max(taken) >= min(missed):
            fail(f"decision bisection for polarity {polarity:+d} is not monotonic")
        instants.append(0.5 * (max(taken) + min(missed)) + edge / 2 - clock)
    return float(np.mean(instants)), instants
