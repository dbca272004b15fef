#!/usr/bin/env python3
"""Lane characterisation"""

import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from characterisation.clock_path import clock_path_run, tap_spacing  # noqa: E402
from characterisation.common import CharacterisationError, fail, spd_present  # noqa: E402
from characterisation.deskew import PARAM_DESKEW_CODES, deskew_runs  # noqa: E402
from characterisation.lock import (centre_latency, lock_figures, lock_range,  # noqa: E402
                                   lock_sweep)
from characterisation.parameter_file import (check_complete, commit_params,  # noqa: E402
                                             write_params)
from characterisation.ring import (RING_CODES, RING_SESSIONS, centre_code,  # noqa: E402
                                   check_ring_table, dac_settle, ring_free, ring_sessions)
from characterisation.slicer import slicer_decision  # noqa: E402
from characterisation.spd import spd_tap_sampling  # noqa: E402
from characterisation.steps import (SLICER_REF_RANGE, STEP_DT, choose_ref, run_step,  # noqa: E402
                                    step_stem)
from lanedeck import MODES, PERIOD, SPD_TAP, Corner, log, thread_cpu_seconds  # noqa: E402


# Parameter file runs, two side by side: inside a sign-off run the flow's threads and the other
# benches already fill the cores
CHARACTERISATION_THREADS = 2
JITTER_RMS = 6e-12


class Job:
    def __init__(self, name, function, *arguments, after=(), priority=0):
        self.name, self.function, self.arguments = name, function, arguments
        self.after, self.priority = set(after), priority


def run_jobs(jobs, results, threads=None, cpu=None):
    """Run jobs side by side, at most threads at once, each once the jobs it needs are done.

    A job's arguments may be callables of the results so far, resolved when it starts. The
    first job to fail ends the whole run. Each job's ngspice CPU is logged and, given a cpu
    dictionary, kept there by job name.
    """
    threads = CHARACTERISATION_THREADS if threads is None else threads
    cpu = {} if cpu is None else cpu
    pending = {job.name: job for job in jobs}
    running = {}
    with ThreadPoolExecutor(max_workers=threads) as pool:
        while pending or running:
            ready = sorted((job for job in pending.values() if job.after <= set(results)),
                           key=lambda job: -job.priority)
            for job in ready[:threads - len(running)]:
                arguments = [a(results) if callable(a) else a for a in job.arguments]
                running[pool.submit(counted, job.function, arguments)] = job.name
                del pending[job.name]
            if not running:
                fail("jobs wait on each other: " + ", ".join(sorted(pending)))
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                name = running.pop(future)
                error = future.exception()
                if error is not None:
                    for other in running:
                        other.cancel()
                    raise error
                results[name], cpu[name] = future.result()
                log(f"characterise: {name} took {cpu[name]:.1f} s of ngspice CPU")
    return results


def counted(function, arguments):
    """A job's result and the CPU seconds of the ngspice runs that it made."""
    before = thread_cpu_seconds()
    result = function(*arguments)
    return result, thread_cpu_seconds() - before


def characterise(corner, modes, cpu=None):
    """Every parameter of the parameter file at this corner for the given routes, as
    {name: (run, values)}, with each run's ngspice CPU seconds put in cpu if given.

    The clock-path, lock and decision runs take each route's own clock pair, route and pads; the
    ring table, DAC settling, deskew and SPD runs take the first route's.
    """
    modes = tuple(modes)
    if not modes or any(mode not in MODES for mode in modes) or len(set(modes)) != len(modes):
        fail(f"routes must be taken, once each, from {sorted(MODES)}")
    first = modes[0]
    target = 1.0 / PERIOD
    started = time.monotonic()
    sessions = ring_sessions(RING_CODES, RING_SESSIONS)
    ring_stems = [f"ring_free_{k}" for k in range(len(sessions))]

    # Only the lock sweeps wait, for the ring table; each clock path for its route's lock sweeps
    # too, since it runs at the middle of the lock band, where training sets the DAC; and the SPD
    # for the first route's clock path, whose ring tap it replays. The rest starts longest first,
    # with the ring table among the first, so that the lock sweep is not left to the end.
    jobs = ring_jobs(corner, first, ring_stems, sessions)
    if spd_present():
        jobs.append(Job("spd_sampling", spd_tap_sampling, corner,
                        lambda results: results[f"clock_path_{first}"]["spd_tap"],
                        after=[f"clock_path_{first}"], priority=6))
    else:
        log("characterise: the bench netlist holds no spd subcircuit, so the SPD is not sampled")
    jobs.append(Job("deskew_delay", deskew_runs, corner, PARAM_DESKEW_CODES, "deskew_delay",
                    priority=4.5))
    jobs.append(Job("dac_settle", dac_settle, corner, first, priority=3.5))
    for mode in modes:
        jobs += centre_jobs(corner, mode, ring_stems, target)
        jobs.append(Job(f"slicer_decision_{mode}", slicer_decision, corner, mode, priority=3.8))
        for kind in ("rise", "fall", "n1", "n2"):
            jobs.append(Job(step_stem(mode, kind), run_step, corner, mode, kind,
                            priority=3 if mode == "long" else 1))
    cpu = {} if cpu is None else cpu
    results = run_jobs(jobs, {}, cpu=cpu)
    log(f"characterise: {' and '.join(modes)} route{'s' if len(modes) > 1 else ''} at "
        f"{corner.name}, runs done in {time.monotonic() - started:.0f} s, "
        f"{sum(cpu.values()):.0f} s of ngspice CPU over {len(cpu)} runs")
    return collect(corner, modes, results, ring_stems, target)


def ring_jobs(corner, mode, ring_stems, sessions):
    """The free-running ring table's runs, one a session of codes."""
    return [Job(stem, ring_free, corner, mode, codes, stem, priority=5.5)
            for stem, codes in zip(ring_stems, sessions)]


def centre_jobs(corner, mode, ring_stems, target):
    """Both lock sweeps of a route once the ring table is there, and its clock-path run at the
    middle of the lock band that they find."""
    jobs = [Job(f"clock_path_{mode}", clock_path_run, corner, mode, f"clock_path_{mode}",
                lambda results: trained_code(results, ring_stems, mode, target),
                after=ring_stems + lock_stems(mode), priority=4.5)]
    for direction, stem in zip((-1, 1), lock_stems(mode)):
        jobs.append(Job(stem, lock_sweep, corner, mode,
                        lambda results: ring_table(results, ring_stems)[0],
                        lambda results: ring_table(results, ring_stems)[1], target,
                        direction, stem, after=ring_stems, priority=4.4))
    return jobs


def centre_tap(corner, mode, cpu=None):
    """The ring tap recorded by the clock-path run at the middle of the lock band that this
    corner's own ring table and lock sweeps find, as (dac_code, (time, volts)), with each run's
    ngspice CPU seconds put in cpu if given."""
    target = 1.0 / PERIOD
    sessions = ring_sessions(RING_CODES, RING_SESSIONS)
    ring_stems = [f"ring_free_{k}" for k in range(len(sessions))]
    jobs = ring_jobs(corner, mode, ring_stems, sessions) + centre_jobs(corner, mode, ring_stems,
                                                                       target)
    results = run_jobs(jobs, {}, cpu=cpu)
    path = results[f"clock_path_{mode}"]
    return path["code"], path["spd_tap"]


def lock_stems(mode):
    return [f"lock_sweep_down_{mode}", f"lock_sweep_up_{mode}"]


def trained_code(results, ring_stems, mode, target):
    """The DAC code that training picks on this route, the middle of its lock band, from the
    ring table and both lock sweeps."""
    sweep = {}
    for stem in lock_stems(mode):
        sweep.update(results[stem])
    codes, values = ring_table(results, ring_stems)
    below, above, _, _ = lock_range(sweep, codes, values, target)
    code = centre_code(codes, values, target, below, above)
    log(f"characterise: {mode} lock band -{below / 1e6:.1f}/+{above / 1e6:.1f} MHz, its middle at "
        f"DAC code {code}, where the clock path runs")
    return code


def ring_table(results, ring_stems):
    merged = {}
    for stem in ring_stems:
        merged.update(results[stem])
    return check_ring_table(merged)


def collect(corner, modes, results, ring_stems, target):
    params = {"vdd": ("corner", [corner.vdd]), "step_dt": ("specification", [STEP_DT])}
    codes, values = ring_table(results, ring_stems)
    for mode in modes:
        rise_stem, level, rise = results[step_stem(mode, "rise")]
        fall_stem, _, fall = results[step_stem(mode, "fall")]
        crosstalk = [results[step_stem(mode, kind)] for kind in ("n1", "n2")]
        scan = choose_ref(level, rise, fall, [c[2] for c in crosstalk], STEP_DT)
        ref = float(np.clip(scan["ref"], *SLICER_REF_RANGE))
        log(f"characterise: {mode} superposed eye {scan['width_ui']:.2f} UI at "
            f"{scan['centre'] * 1e12:.0f} ps, midway {scan['ref'] * 1e3:.1f} mV, "
            f"ref {ref * 1e3:.1f} mV")
        params[f"{mode}_level_low"] = (rise_stem, [level])
        params[f"{mode}_step_rise"] = (rise_stem, list(rise))
        params[f"{mode}_step_fall"] = (fall_stem, list(fall))
        for kind, (stem, _, samples) in zip(("n1", "n2"), crosstalk):
            params[f"{mode}_xtalk_{kind}"] = (stem, list(samples))
        params[f"{mode}_ref"] = (rise_stem, [ref])
        params.update(clock_side(mode, results, codes, values, target))

    params["slicer_offset"] = ("specification", [0.0])
    params["ring_codes"] = (ring_stems[0], [float(c) for c in codes])
    params["ring_freq"] = (ring_stems[0], list(values))
    params["dac_settle"] = ("dac_settle", [results["dac_settle"]])

    delays, spd_delays, _ = results["deskew_delay"]
    params["deskew_codes"] = ("deskew_delay", [float(c) for c in PARAM_DESKEW_CODES])
    params["deskew_delay"] = ("deskew_delay", delays)
    params["spd_deskew_delay"] = ("deskew_delay", spd_delays)
    if "spd_sampling" in results:
        instants = results["spd_sampling"]
        params["spd_tap"] = ("spd_sampling", [float(SPD_TAP)])
        for sampler in ("early", "late"):
            for polarity, edge in ((1, "rise"), (-1, "fall")):
                params[f"spd_{sampler}_{edge}"] = ("spd_sampling", [instants[(sampler, polarity)]])
    params["jitter_rms"] = ("specification", [JITTER_RMS])
    return params


def clock_side(mode, results, codes, values, target):
    """Lock range, locked phase, tap spacing, clock-path latencies and decision instant of one
    route, each named after it."""
    sweep = {}
    stems = lock_stems(mode)
    for stem in stems:
        sweep.update(results[stem])
    clock_stem = f"clock_path_{mode}"
    clock = results[clock_stem]
    _, _, spd_zero = results["deskew_delay"]
    lock = lock_figures(sweep, codes, values, clock["injection"], target)
    detuning = float(np.interp(clock["code"], codes, values)) - target
    decision_stem = f"slicer_decision_{mode}"
    return {
        f"{mode}_slicer_decision": (decision_stem, [results[decision_stem]]),
        f"{mode}_lock_below": (stems[0], [lock["below"]]),
        f"{mode}_lock_above": (stems[0], [lock["above"]]),
        f"{mode}_latency_centre": (clock_stem, [centre_latency(clock["lane"], detuning, lock)]),
        f"{mode}_phase_sign": (stems[0], [float(lock["sign"])]),
        f"{mode}_tap_spacing": (clock_stem, tap_spacing(clock["taps"])),
        f"{mode}_tap_duty": (clock_stem, list(clock["duty"])),
        f"{mode}_mux_delay": (clock_stem, [float((clock["lane"] - clock["taps"][0]) % PERIOD)]),
        f"{mode}_spd_clock_latency": (clock_stem,
                                      [float((clock["injection"] + spd_zero) % PERIOD)]),
    }


def characterise_into(corner, path, modes):
    """Characterise the given routes at the corner in this run folder and write the parameter
    file to path; return the runs' ngspice CPU seconds."""
    cpu = {}
    params = characterise(corner, modes, cpu)
    write_params(path, params, corner.name)
    check_complete(params, modes)
    return sum(cpu.values())


def main():
    arguments = sys.argv[1:]
    try:
        if len(arguments) in (3, 4) and arguments[0] == "--commit":
            commit_params(*arguments[1:])
            log(f"characterise: {arguments[2]} written from {arguments[1]}")
            return
        if len(arguments) > 1:
            raise SystemExit("usage: characterise.py [ROUTE,...] | "
                             "--commit PARAMS DESTINATION [MADE_BY]")
        modes = tuple(arguments[0].split(",")) if arguments else tuple(MODES)
        corner = Corner()
        path = corner.workdir / "params.txt"
        characterise_into(corner, path, modes)
        log(f"characterise: parameters written to {path}")
    except (CharacterisationError, measure.MeasureError) as error:
        raise SystemExit(f"characterise: {error}") from None


if __name__ == "__main__":
    main()
