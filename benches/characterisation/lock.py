"""Lock range and locked phase"""


import numpy as np

import measure
from characterisation.common import CharacterisationError, fail
from characterisation.ring import ring_core
from lanedeck import (CLOCK_RECEIVER, KLU_OPTION, PERIOD, SPARSE_OPTION, Session, T0, alter_code,
                      circular_mean, code_sources, deck_prologue, log, rising_times, supplies)


# bench clock into clk_rx for the lock sweep, close to the long route's clock at the pads
BENCH_CLOCK = {"long": (0.37, 0.3), "short": (0.9, 0.8)}


BENCH_CLOCK_OHMS = 50


# The lock sweep steps outwards from the target on each side by codes of about equal detuning,
# interpolated in the ring table as the model does, to the first code that fails to lock, and
# then bisects that edge. LOCK_CODE_STEP only marks an end of the DAC's range as reached.
LOCK_CODE_STEP = 8


LOCK_DETUNING_STEP = 25e6


# three halvings of a 25 MHz step
LOCK_EDGE_RESOLUTION = 3.5e6


LOCK_RUN = 28e-9


LOCK_WINDOW = 5e-9


# a locked lane clock wanders by up to 4 ps from edge to edge at ff_cold on the 25 ps time step
LOCK_SPREAD = 8e-12


LOCK_DRIFT = 3e-12


# a gross check only, since edge wander of 4 ps over two periods is already 0.2%
LOCK_PERIOD_ERROR = 0.02


class RunStopped(CharacterisationError):
    """A run that ngspice ended before its stop time."""


def bench_clock(mode):
    common, amplitude = BENCH_CLOCK[mode]
    sine = f"{common} {amplitude} {1 / PERIOD:.6e} {T0:.4e}"
    return [
        f"Vckp ckp_s 0 SIN({sine} 0 0)",
        f"Rckp ckp_s cp_rx {BENCH_CLOCK_OHMS}",
        f"Vckn ckn_s 0 SIN({sine} 0 180)",
        f"Rckn ckn_s cn_rx {BENCH_CLOCK_OHMS}",
    ]


def lock_deck(corner, mode, title):
    lines = deck_prologue(corner, title, mode) + supplies(corner.vdd) + bench_clock(mode)
    lines.append(CLOCK_RECEIVER)
    dac, dac_lines = code_sources("dac", 0, 8, corner.vdd)
    return lines + ring_core(corner, dac_lines, dac)


LOCK_SAVE = ["v(lclk)", "v(injp)"] + [f"v(p{k})" for k in range(8)]


def lock_run(session, corner, code, stem):
    """Lane clock, clk_rx output and ring taps against the bench clock at one code, each as its
    latency if locked or None."""
    half = corner.vdd / 2
    wavefile = f"{stem}_{code}.txt"
    session.send([f"let code = {code}"] + alter_code("dac", 8, "code", corner.vdd) + [
        f"tran 5p {LOCK_RUN:.4e} 0 25p", f"wrdata {wavefile} " + " ".join(LOCK_SAVE),
        "destroy all"])
    try:
        wave = measure.read_wrdata(corner.workdir / wavefile, LOCK_SAVE)
    except measure.MeasureError as error:
        raise RunStopped(f"{stem}: the run at DAC code {code} wrote no waveform ({error})")
    if wave["time"][-1] < LOCK_RUN * (1 - 1e-6):
        raise RunStopped(f"{stem}: the run at DAC code {code} stopped at "
                         f"{wave['time'][-1] * 1e9:.2f} ns")
    states = [lock_state(rising_times(wave["time"], wave[name], half), T0, LOCK_RUN)
              for name in LOCK_SAVE]
    if not states[1][0]:
        fail(f"{stem}: clk_rx does not follow the bench clock at DAC code {code}")
    return [latency if locked else None for locked, latency in states]


def lock_walk(codes, frequencies, target, direction, probe):
    """Codes that probe(code) calls locked or not on one side of zero detuning, as {code: locked}.

    The walk steps by LOCK_DETUNING_STEP from zero detuning (downwards) or one step above it
    (upwards) to the first unlocked code or the end of the DAC's range, and then bisects the
    edge in detuning until it is bracketed within LOCK_EDGE_RESOLUTION or by neighbouring codes.
    """
    every = np.arange(256)
    free = np.interp(every, codes, frequencies)
    end = 0 if direction < 0 else 255
    seen = {}

    def code_at(frequency):
        return int(every[np.argmin(np.abs(free - frequency))])

    def locked(code):
        if code not in seen:
            seen[code] = bool(probe(code))
        return seen[code]

    # step outwards in equal detuning
    inside, outside = None, None
    step = 0 if direction < 0 else 1
    while outside is None:
        code = code_at(target + direction * step * LOCK_DETUNING_STEP)
        if not locked(code):
            outside = code
        elif code == end:
            break
        else:
            inside = code
        step += 1

    # bisect the edge
    while inside is not None and outside is not None:
        if abs(free[outside] - free[inside]) <= LOCK_EDGE_RESOLUTION:
            break
        middle = code_at(0.5 * (free[inside] + free[outside]))
        if middle in (inside, outside):
            break
        if locked(middle):
            inside = middle
        else:
            outside = middle
    return seen


def lock_session(corner, stem, lines):
    session = Session(corner, stem, lines)
    session.send(["set wr_singlescale", "set wr_vecnames", "option numdgt=9"])
    return session


def lock_sweep(corner, mode, codes, frequencies, target, direction, stem):
    """Lock sweep entries of one side of zero detuning, {code: latencies of LOCK_SAVE}.

    The codes run in one session under KLU. A code whose run KLU gives up on runs again in a
    session of its own under Sparse 1.3, as ngspice() does for a whole deck.
    """
    entries = {}
    lines = lock_deck(corner, mode, "ring locked to a bench clock into clk_rx") + [".end"]
    sessions = [lock_session(corner, stem, lines)]

    def probe(code):
        try:
            entries[code] = lock_run(sessions[0], corner, code, stem)
        except (RunStopped, SystemExit) as error:
            log(f"characterise: {error}; DAC code {code} runs again under Sparse 1.3")
            sparse = [line.replace(KLU_OPTION, SPARSE_OPTION) for line in lines]
            with lock_session(corner, f"{stem}_sparse_{code}", sparse) as session:
                entries[code] = lock_run(session, corner, code, f"{stem}_sparse")
            if sessions[0].process.returncode is not None:
                sessions[0] = lock_session(corner, f"{stem}_after_{code}", lines)
        return entries[code][0] is not None

    try:
        walked = lock_walk(codes, frequencies, target, direction, probe)
    finally:
        sessions[0].close()
    log(f"characterise: {stem} ran codes " + " ".join(
        f"{code}{'' if walked[code] else ' (unlocked)'}" for code in walked))
    return entries


def lock_state(edges, reference, stop, window=LOCK_WINDOW):
    """Whether the lane clock has locked by the end of a run, and its latency there.

    Locked means edges within LOCK_SPREAD of their circular mean over the last window, a latency
    that moved by less than LOCK_DRIFT from the window before, and a mean period within
    LOCK_PERIOD_ERROR of the TX clock's.
    """
    edges = np.asarray(edges, dtype=float)
    last = edges[edges > stop - window]
    before = edges[(edges > stop - 2 * window) & (edges <= stop - window)]
    if len(last) < 3 or len(before) < 3:
        return False, None
    period = float(np.mean(np.diff(last)))
    if abs(period / PERIOD - 1) > LOCK_PERIOD_ERROR:
        return False, None
    latency = circular_mean(last - reference, PERIOD)
    spread = np.abs(wrap(last - reference - latency))
    moved = abs(wrap(circular_mean(before - reference, PERIOD) - latency))
    if np.max(spread) > LOCK_SPREAD or moved > LOCK_DRIFT:
        return False, None
    return True, latency


def wrap(values, period=PERIOD):
    """Values taken into [-period/2, period/2)."""
    return (np.asarray(values, dtype=float) + period / 2) % period - period / 2


def adler_parameters(detunings, latencies, below, above):
    """Centre latency and sign of the locked latency against detuning, and the rms misfit of
    latency = centre + sign * PERIOD / (2 pi) * asin(df / f_L) with the lock range f_L given.

    The centre is the latency at zero detuning, interpolated between the locked codes on either
    side, and the sign is that of the least-squares slope. Latencies are taken modulo PERIOD.
    """
    df = np.asarray(detunings, dtype=float)
    latency = np.asarray(latencies, dtype=float)
    if df.size < 4 or df.shape != latency.shape or not np.all(np.isfinite(df + latency)):
        fail("the Adler fit needs at least four locked points")
    if not np.any(df > 0) or not np.any(df < 0):
        fail("the Adler fit needs locked points on both sides of zero detuning")
    if not (below > 0 and above > 0):
        fail("the lock range must be positive on both sides")
    order = np.argsort(df)
    df, latency = df[order], latency[order]
    nearest = latency[np.argmin(np.abs(df))]
    relative = wrap(latency - nearest)
    centre = float(np.interp(0.0, df, relative))
    slope = np.polyfit(df, relative, 1)[0]
    if slope == 0:
        fail("the locked latency does not move with detuning")
    sign = 1 if slope > 0 else -1
    limit = np.where(df > 0, above, below)
    shape = sign * PERIOD / (2 * np.pi) * np.arcsin(np.clip(df / limit, -1, 1))
    rms = float(np.sqrt(np.mean((relative - centre - shape) ** 2)))
    return {"centre": float((nearest + centre) % PERIOD), "sign": sign, "rms": rms,
            "slope": float(slope)}


def lock_brackets(detunings, locked, open_ends=(False, False)):
    """Largest locked and smallest unlocked detuning magnitude below and above zero.

    On a side marked open the sweep reached the end of the DAC's range, and where every code
    there locks, the largest locked detuning stands for both, as a lower bound of the range.
    """
    df = np.asarray(detunings, dtype=float)
    locked = np.asarray(locked, dtype=bool)
    brackets = []
    for side, open_end in zip((df < 0, df > 0), open_ends):
        inside = np.abs(df[side & locked])
        outside = np.abs(df[side & ~locked])
        if inside.size == 0:
            fail("no code locks on one side of zero detuning")
        if outside.size == 0 and open_end:
            brackets.append((float(inside.max()), float(inside.max())))
            continue
        if outside.size == 0:
            fail("every code on one side of zero detuning locks, so the lock range is not bounded")
        if outside.min() <= inside.max():
            fail("an unlocked code lies inside the locked ones")
        brackets.append((float(inside.max()), float(outside.min())))
    return brackets


def relative_latency(entry):
    """Lane clock after clk_rx's output, from one lock sweep entry, or None if not locked."""
    lane, injection = entry[0], entry[1]
    return None if lane is None else float((lane - injection) % PERIOD)


def lock_range(sweep, codes, values, target):
    """The lock range below and above the target from the lock sweep alone, each the midpoint of
    its edge's bracket, and both brackets."""
    swept = sorted(sweep)
    detunings = [float(np.interp(code, codes, values)) - target for code in swept]
    locked = [relative_latency(sweep[code]) is not None for code in swept]
    open_ends = (swept[0] - LOCK_CODE_STEP < 0, swept[-1] + LOCK_CODE_STEP > 255)
    below, above = lock_brackets(detunings, locked, open_ends)
    return 0.5 * sum(below), 0.5 * sum(above), below, above


def lock_figures(sweep, codes, values, clock, target):
    """Adler fit of the lock sweep, its latency put on the real clock path at clk_rx's output."""
    detunings, locked, latencies = [], [], []
    for code in sorted(sweep):
        df = float(np.interp(code, codes, values)) - target
        relative = relative_latency(sweep[code])
        state = relative is not None
        latency = (clock + relative) % PERIOD if state else np.nan
        log(f"characterise: code {code}, detuning {df / 1e6:+.1f} MHz, "
            + (f"lane clock {latency * 1e12:.1f} ps" if state else "unlocked"))
        detunings.append(df)
        locked.append(state)
        latencies.append(latency)
    lock_below, lock_above, below, above = lock_range(sweep, codes, values, target)
    chosen = np.array(locked)
    fit = adler_parameters(np.array(detunings)[chosen], np.array(latencies)[chosen], lock_below,
                           lock_above)
    log(f"characterise: lock range -{lock_below / 1e6:.1f}/+{lock_above / 1e6:.1f} MHz "
        f"(edges between {below[0] / 1e6:.0f} and {below[1] / 1e6:.0f}, {above[0] / 1e6:.0f} and "
        f"{above[1] / 1e6:.0f} MHz), centre {fit['centre'] * 1e12:.1f} ps, sign {fit['sign']:+d}, "
        f"slope {fit['slope'] * 1e18:.2f} ps/MHz, Adler misfit {fit['rms'] * 1e12:.1f} ps rms")
    return dict(fit, below=lock_below, above=lock_above)


def centre_latency(latency, detuning, lock):
    """Lane clock latency at zero detuning, from one measured at the given detuning, by the
    model's Adler form."""
    limit = lock["above"] if detuning > 0 else lock["below"]
    shift = lock["sign"] * PERIOD / (2 * np.pi) * np.arcsin(np.clip(detuning / limit, -1, 1))
    return float((latency - shift) % PERIOD)
