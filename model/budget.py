#!/usr/bin/env python3
"""Crosstalk and jitter budget of the model channel at 1e-12"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

UI = 1 / 1.2e9
BER = 1e-12
EYE_OPENING = 0.12
GRID = 256

SCALARS = ["vdd", "step_dt", "slicer_offset", "dac_settle", "spd_tap", "spd_early_rise",
           "spd_late_rise", "spd_early_fall", "spd_late_fall", "jitter_rms"]
TABLES = ["ring_codes", "ring_freq", "deskew_codes", "deskew_delay", "spd_deskew_delay"]
ROUTE_SCALARS = ["level_low", "ref", "slicer_decision", "lock_below", "lock_above",
                 "latency_centre", "phase_sign", "mux_delay", "spd_clock_latency"]
ROUTE_TABLES = ["step_rise", "step_fall", "xtalk_n1", "xtalk_n2"]
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class BudgetError(Exception):
    pass


def log(message):
    print(f"budget: {message}", file=sys.stderr, flush=True)


def read_params(path, route="long"):
    """Parameter file as a dict of numpy arrays, complete for the route; raises BudgetError on
    any fault."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from None
    params = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) < 4:
            raise BudgetError(f"{path} line {number}: short line")
        if not words[2].isdigit() or int(words[2]) < 1:
            raise BudgetError(f"{path} line {number}: bad count {words[2]}")
        if len(words) != int(words[2]) + 3:
            raise BudgetError(f"{path} line {number}: {words[0]} has {len(words) - 3} values, "
                              f"its count is {words[2]}")
        if words[0] in params:
            raise BudgetError(f"{path} line {number}: {words[0]} given twice")
        for word in words[3:]:
            if not NUMBER.match(word):
                raise BudgetError(f"{path} line {number}: {words[0]} value {word} is not a number")
        params[words[0]] = np.array([float(word) for word in words[3:]])

    scalars = SCALARS + [f"{route}_{name}" for name in ROUTE_SCALARS]
    tables = TABLES + [f"{route}_{name}" for name in ROUTE_TABLES + ["tap_spacing"]]
    for name in scalars + tables:
        if name not in params:
            raise BudgetError(f"{path} has no parameter {name}")
    for name in scalars:
        if params[name].size != 1:
            raise BudgetError(f"{path}: {name} must hold one value")
    if params[f"{route}_tap_spacing"].size != 8:
        raise BudgetError(f"{path}: {route}_tap_spacing must hold eight values")
    if params["deskew_codes"].size != params["deskew_delay"].size:
        raise BudgetError(f"{path}: deskew_codes and deskew_delay differ in length")
    if params["step_dt"][0] <= 0:
        raise BudgetError(f"{path}: step_dt must be positive")
    return params


# Random jitter

def gaussian_tail(q):
    """Probability that a unit normal sample exceeds q."""
    return 0.5 * math.erfc(q / math.sqrt(2))


def q_at(ber):
    """Q at which one Gaussian tail holds the given probability."""
    if not 0 < ber < 0.5:
        raise BudgetError("ber must lie between 0 and 0.5")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if gaussian_tail(middle) > ber:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# Deterministic eye

def prbs7(count, state=0x7F):
    bits = np.empty(count, dtype=int)
    for index in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def step(table, dt, elapsed):
    """Step response at elapsed times: zero before 0, held at its last sample."""
    times = np.arange(table.size) * dt
    return np.where(elapsed <= 0, 0.0, np.interp(elapsed, times, table))


def victim_samples(params, route, bits, delays, ui=UI):
    """Victim slicer input at n*ui + delay for every bit n and delay, as the model builds it.

    Edges older than the step response leave the settled level of the latest of them.
    Returns an array of shape (bits, delays).
    """
    dt = params["step_dt"][0]
    rise = params[f"{route}_step_rise"]
    fall = params[f"{route}_step_fall"]
    span = (max(rise.size, fall.size) - 1) * dt
    times = np.arange(bits.size)[:, None] * ui + np.asarray(delays)[None, :]
    wave = np.full(times.shape, params[f"{route}_level_low"][0])
    base = np.zeros(times.shape)
    previous = 0
    for n, bit in enumerate(bits):
        if bit == previous:
            continue
        elapsed = times - n * ui
        inside = elapsed < span
        if bit:
            wave += np.where(inside, step(rise, dt, elapsed), 0.0)
        else:
            wave -= np.where(inside, step(fall, dt, elapsed), 0.0)
        base = np.where(inside, base, bit * rise[-1])
        previous = bit
    return wave + base


def crosstalk_extremes(params, route, neighbour, delays, ui=UI):
    """Largest rise and fall that one neighbour's worst pattern adds at each delay."""
    dt = params["step_dt"][0]
    coupling = params[f"{route}_xtalk_{neighbour}"]
    reach = int(math.ceil((coupling.size - 1) * dt / ui)) + 2
    offsets = np.arange(-reach, reach + 1)[:, None] * ui + np.asarray(delays)[None, :]
    pulse = step(coupling, dt, offsets) - step(coupling, dt, offsets - ui)
    return np.clip(pulse, 0, None).sum(axis=0), np.clip(pulse, None, 0).sum(axis=0)


def longest_run(flags):
    longest, first, run = 0, 0, 0
    for index, flag in enumerate(flags):
        run = run + 1 if flag else 0
        if run > longest:
            longest, first = run, index - run + 1
    return longest, first


def eye_edges(delays, opening, threshold=EYE_OPENING):
    """Left and right edge of the widest open run, each at its threshold crossing."""
    delays = np.asarray(delays, dtype=float)
    opening = np.asarray(opening, dtype=float)
    if delays.ndim != 1 or delays.size != opening.size or delays.size < 3:
        raise BudgetError("delays and opening must be equal vectors of at least three points")
    length, first = longest_run(opening > threshold)
    if length == 0:
        raise BudgetError("the eye is closed")
    last = first + length - 1
    if first == 0 or last == delays.size - 1:
        raise BudgetError("the eye is not closed on both sides of the scan")

    def crossing(inside, outside):
        fraction = (opening[inside] - threshold) / (opening[inside] - opening[outside])
        return delays[inside] + fraction * (delays[outside] - delays[inside])

    return crossing(first, first - 1), crossing(last, last + 1)


def model_eye(params, route, neighbours=True, ui=UI):
    """Edges of the 120 mV eye of victim PRBS7, with both neighbours at their worst."""
    bits = prbs7(2 * 127 + 24)
    rise = params[f"{route}_step_rise"]
    dt = params["step_dt"][0]
    half = step(rise, dt, np.arange(rise.size) * dt)
    first = np.argmax(half >= 0.5 * rise[-1]) * dt
    delays = first - 0.5 * ui + np.arange(2 * GRID + 1) * ui / GRID
    samples = victim_samples(params, route, bits, delays, ui)[24:]
    labels = bits[24:]
    ones = samples[labels == 1].min(axis=0)
    zeros = samples[labels == 0].max(axis=0)
    if neighbours:
        for neighbour in ("n1", "n2"):
            up, down = crosstalk_extremes(params, route, neighbour, delays, ui)
            ones = ones + down
            zeros = zeros + up
    return eye_edges(delays, ones - zeros)


# Budget

def side_margins(left_edge, right_edge, sampling_point, sigma, ber=BER, quantisation=0.0,
                 drift=0.0):
    """Margin on each side at the given error ratio; quantisation and drift cost both sides."""
    random = q_at(ber) * sigma
    left = sampling_point - left_edge - random - quantisation - drift
    right = right_edge - sampling_point - random - quantisation - drift
    return left, right


def deskew_quantisation(params):
    """Half the largest deskew step between measured codes."""
    steps = np.diff(params["deskew_delay"]) / np.diff(params["deskew_codes"])
    return 0.5 * float(np.max(np.abs(steps)))


def bathtub(left_edge, right_edge, sigma, points):
    """Error ratio against the sampling point, one Gaussian tail from each eye edge."""
    points = np.asarray(points, dtype=float)
    left = np.array([gaussian_tail((p - left_edge) / sigma) for p in points])
    right = np.array([gaussian_tail((right_edge - p) / sigma) for p in points])
    return left + right


def budget(params, route, sampling_error, drift, ber=BER):
    left_edge, right_edge = model_eye(params, route)
    alone_left, alone_right = model_eye(params, route, neighbours=False)
    centre = 0.5 * (left_edge + right_edge)
    sigma = params["jitter_rms"][0]
    quantisation = deskew_quantisation(params)
    left, right = side_margins(left_edge, right_edge, centre + sampling_error, sigma, ber,
                               quantisation, drift)
    return {
        "route": route,
        "eye_left_s": left_edge,
        "eye_right_s": right_edge,
        "eye_centre_s": centre,
        "eye_width_ui": (right_edge - left_edge) / UI,
        "eye_width_alone_ui": (alone_right - alone_left) / UI,
        "crosstalk_ui": ((alone_right - alone_left) - (right_edge - left_edge)) / UI,
        "q": q_at(ber),
        "random_jitter_rms_s": sigma,
        "random_jitter_s": q_at(ber) * sigma,
        "deskew_quantisation_s": quantisation,
        "sampling_error_s": sampling_error,
        "drift_s": drift,
        "margin_left_s": left,
        "margin_right_s": right,
        "margin_ui": min(left, right) / UI,
    }


def corner_name(path):
    """The corner named in a parameter file's header, or its file name."""
    for line in Path(path).read_text().splitlines():
        if line.startswith("# corner "):
            return line.split(None, 2)[2].strip()
    return Path(path).name


def plot(result, path, corner):
    import io

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    sigma = result["random_jitter_rms_s"]
    left, right = result["eye_left_s"], result["eye_right_s"]
    points = np.linspace(left - 2 * UI / 8, right + 2 * UI / 8, 400)
    ratio = np.clip(bathtub(left, right, sigma, points), 1e-20, 1)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    axes.semilogy((points - result["eye_centre_s"]) / UI, ratio)
    axes.axhline(BER, color="grey", linestyle="--")
    axes.axvline(result["sampling_error_s"] / UI, color="grey", linestyle=":",
                 label="trained sampling point")
    axes.set_ylim(1e-18, 1)
    axes.set_xlabel("sampling point from the eye centre (UI)")
    axes.set_ylabel("error ratio (estimate)")
    axes.set_title(f"Model bathtub, {result['route']} route, {corner}: margin "
                   f"{result['margin_ui']:.3f} UI at 1e-12", fontsize=8)
    axes.legend(fontsize=7, loc="lower center")
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, f"Generated by model/budget.py from the model parameters; "
                f"{sigma * 1e12:.0f} ps rms random jitter and {result['drift_s'] * 1e12:.0f} ps "
                f"of supply drift assumed.", fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    # a palette of 32 colours keeps the committed plot small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=32).save(path, optimize=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params")
    parser.add_argument("--sampling-error", type=float, required=True,
                        help="trained sampling point against the eye centre (s)")
    parser.add_argument("--drift", type=float, required=True,
                        help="data-mode wander of the lane clock (s)")
    parser.add_argument("--route", choices=["long", "short"], default="long")
    parser.add_argument("--plot")
    args = parser.parse_args()
    try:
        log(f"reading {args.params}")
        params = read_params(args.params, args.route)
        log(f"{args.route} route eye with both neighbours at their worst")
        result = budget(params, args.route, args.sampling_error, args.drift)
    except BudgetError as error:
        log(str(error))
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, str) else f"{name} = {value:.6g}")
    if args.plot:
        plot(result, args.plot, corner_name(args.params))
        log(f"wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
