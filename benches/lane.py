#!/usr/bin/env python3
"""Transistor lane bench"""

import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import training  # noqa: E402
from characterisation import parameter_file  # noqa: E402
from lanedeck import (EYE_THRESHOLD, KLU_OPTION, LANE_LOAD_FARADS, LANE_SAVE, MODES,  # noqa: E402
                      NEIGHBOUR_STATES, PERIOD, T0, UI, VICTIM_STATE, Corner, lane_deck, log,
                      run_ngspice)

LANES_SHARING_CLOCK = 16
# At bit 20 the lane clock is within a few ps of its final phase (clock_phase_step_ps, at most
# +3.9 ps at ff_cold on the long route); at bit 18 it is 2 ps further off at ff_cold
SETTLE_BITS = 20
# The bits in flight add three (131 compared at every corner), so at least one PRBS7 period
COMPARED_BITS = 128
# ngspice's default relative tolerance. At the 5 ps largest step every time point sits at the
# step, and 2e-3 moved no clock edge by 0.1 ps and saved no CPU (doc/convergence_tt.md).
LANE_OPTION = ".option reltol=1e-3"
# Lane 8 of the model stands for the transistor slice
SLICE_LANE = 8
# The SPD samplers hold their decisions through the reset half, so both are read 0.7 of a
# period after the SPD clock's rising edge, as the SPD bench reads them
SPD_READ_DELAY = 0.7 * PERIOD


def run_lane(corner, mode, codes, decision, duty=0.5):
    """The whole lane on the given codes: bit compare, eye, energy and timing figures."""
    total = SETTLE_BITS + COMPARED_BITS + 6
    total += total % 2
    victim = measure.prbs7(total, VICTIM_STATE)
    neighbours = tuple(measure.prbs7(total, state) for state in NEIGHBOUR_STATES)
    stop = T0 + PERIOD + (total - 2) * UI
    save = list(LANE_SAVE)
    stem = f"lane_{mode}"
    title = f"{mode}-route lane, PRBS7 with both neighbours"
    if duty != 0.5:
        title += f", TX clock high {duty * 100:g}% of its period"
    lines = lane_deck(corner, mode, title, victim, neighbours, codes, stop, save, f"{stem}.txt",
                      duty=duty)
    lines.insert(lines.index(KLU_OPTION) + 1, LANE_OPTION)
    lines.insert(lines.index("run") + 1, "rusage all")
    cpu = []
    wave = run_ngspice(corner, stem, lines, f"{stem}.txt", save, cpu)
    log(f"lane: {len(cpu)} ngspice attempt{'s' if len(cpu) > 1 else ''}, "
        + ", ".join(f"{seconds / 60:.2f}" for seconds in cpu) + " CPU-minutes")
    time = wave["time"]
    vdd = corner.vdd
    t_first = T0 + PERIOD

    # compare the bits
    even_times, even_bits = measure.sample_slicer(time, wave["v(sclk)"], wave["v(se_p)"],
                                                  wave["v(se_n)"], vdd, UI)
    odd_times, odd_bits = measure.sample_slicer(time, wave["v(sclkb)"], wave["v(so_p)"],
                                                wave["v(so_n)"], vdd, UI)
    times, bits = measure.merge_streams(even_times, even_bits, odd_times, odd_bits)
    start = t_first + SETTLE_BITS * UI
    window = times > start
    received = bits[window]
    errors, checked, shift = measure.align_and_count(received, victim, SETTLE_BITS + 16)
    stop_window = times[window][-1]
    log(f"lane: {checked} bits compared from {start * 1e9:.1f} ns at shift {shift}, {errors} errors")

    # count the neighbours' edges and the energy
    edges = 0
    for name in ("v(tx_n1)", "v(tx_n2)"):
        level = 0.5 * (np.percentile(wave[name], 5) + np.percentile(wave[name], 95))
        edges += measure.count_edges(time, wave[name], level, start, stop_window)
    window_bits = (stop_window - start) / UI
    lane_energy = measure.energy_pj_per_bit(time, -wave["i(vlane)"], vdd, start, stop_window,
                                            window_bits)
    clock_energy = measure.energy_pj_per_bit(time, -wave["i(vclk)"], vdd, start, stop_window,
                                             window_bits)

    # victim's receiver pad over the compared window
    pad_max, pad_min, pad_stress = measure.pad_extremes(time, wave["v(rx_v)"], vdd, start,
                                                        stop_window)
    log(f"lane: receiver pad from {pad_min:.3f} to {pad_max:.3f} V, {pad_stress:.3f} V on a "
        f"1.8 V device")

    # eye, its centre against the slicers' decisions, and the clock's settling
    rxin = wave["v(rxin)"]
    width = measure.eye_width_ui(time, rxin, victim, t_first, UI, EYE_THRESHOLD)
    centre = measure.eye_centre(time, rxin, victim, t_first, UI, EYE_THRESHOLD)
    decisions = times[window] + decision
    offset = measure.sampling_offset_ui(decisions, t_first, centre, UI)
    phase_step = measure.clock_phase_step(even_times, PERIOD, start)
    log(f"lane: eye centre {centre * 1e12:.0f} ps after launch, decisions {offset:+.3f} UI from "
        f"it, lane clock {phase_step * 1e12:+.1f} ps from its final phase at the first compared bit")

    # eye about the slicer's ref
    ref = codes["ref"]
    width_ref = measure.eye_width_ui(time, rxin, victim, t_first, UI, EYE_THRESHOLD, ref=ref)
    centre_ref = measure.eye_centre(time, rxin, victim, t_first, UI, EYE_THRESHOLD, ref=ref)
    offset_ref = measure.sampling_offset_ui(decisions, t_first, centre_ref, UI)
    log(f"lane: eye at ref {ref * 1e3:.0f} +/- {EYE_THRESHOLD * 500:.0f} mV {width_ref:.3f} UI, "
        f"centre {centre_ref * 1e12:.0f} ps after launch, decisions {offset_ref:+.3f} UI from it")

    # SPD outputs over the compared window
    split, periods = measure.split_fraction(time, wave["v(spdclk)"], wave["v(spd_early)"],
                                            wave["v(spd_late)"], vdd, SPD_READ_DELAY, start,
                                            stop_window)
    log(f"lane: SPD early and late differ in {split * periods:.0f} of {periods} periods")
    return {
        "bit_errors": errors,
        "bits_checked": checked,
        "aggressor_edges": edges,
        "eye_width_ui": width,
        "energy_pj_per_bit": lane_energy + clock_energy / LANES_SHARING_CLOCK,
        "energy_lane_pj_per_bit": lane_energy,
        "energy_clock_pj_per_bit": clock_energy,
        "sampling_offset_ui": offset,
        "pad_max_v": pad_max,
        "pad_min_v": pad_min,
        "pad_stress_v": pad_stress,
        "eye_width_ref_ui": width_ref,
        "sampling_offset_ref_ui": offset_ref,
        "spd_split_fraction": split,
        "spd_periods": periods,
        "clock_phase_step_ps": phase_step * 1e12,
        "lane_cpu_min": sum(cpu) / 60,
    }, {"victim": victim, "neighbours": neighbours, "eye_centre": centre,
        "eye_centre_ref": centre_ref}


def model_eye_width(binary, workdir, params, mode, victim, neighbours):
    """The model's eye width over the same bits and streams as the transistor lane."""
    streams = workdir / f"streams_{mode}.txt"
    streams.write_text("\n".join("".join(str(int(b)) for b in stream)
                                 for stream in (victim,) + tuple(neighbours)) + "\n")
    out = workdir / f"model_eye_{mode}.txt"
    command = [str(binary), f"+params={params}", f"+streams={streams}", f"+routes={mode}",
               f"+route={mode}", f"+out={out}"]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    (workdir / f"model_eye_{mode}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"lane: the model eye run failed, see model_eye_{mode}.log")
    # The model's input is linear between its step samples, UI/32 apart, so its UI/64 table
    # is scanned at the transistor eye's finer step without loss
    table = np.loadtxt(out, ndmin=2)
    if table.shape[1] != 2 or table.shape[0] < 2:
        raise SystemExit(f"lane: {out} is not a table of time and voltage")
    return measure.eye_width_ui(table[:, 0], table[:, 1], victim, 0.0, UI, EYE_THRESHOLD)


def main():
    parser = argparse.ArgumentParser(description="Transistor lane bench")
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--tx-duty", type=float, default=0.5,
                        help="fraction of the TX serialiser clock period spent high (0.4 to 0.6), "
                             "for the lane run only; the model is characterised at 0.5")
    args = parser.parse_args()
    if not 0.4 <= args.tx_duty <= 0.6:
        raise SystemExit("lane: --tx-duty must lie from 0.4 to 0.6")
    mode = args.mode
    corner = Corner()
    log(f"lane: {mode} route at {corner.name}, {corner.vdd} V")
    if args.tx_duty != 0.5:
        log(f"lane: TX clock high {args.tx_duty * 100:g}% of its period in the lane run")
    if corner.stand_ins:
        log("lane: behavioural stand-ins for " + ", ".join(corner.stand_ins))

    # train on the model of this route at this corner
    params_path, binary, seconds, cpu = training.prepare(corner, (mode,))
    trained = training.train(binary, corner.workdir, params_path, route=mode)
    if "repair_word_clocks" not in trained:
        raise SystemExit("lane: the logic did not train on the model, so the lane has no codes")
    params, _ = parameter_file.read_params(params_path, (mode,))
    ref = params[f"{mode}_ref"][1][0]
    decision = params[f"{mode}_slicer_decision"][1][0]
    codes = {"dac": int(trained["dac_code"]), "phase": int(trained["phase_sel"]),
             "deskew": int(trained[f"deskew_code_{SLICE_LANE}"]), "spd": int(trained["spd_code"]),
             "load": LANE_LOAD_FARADS, "ref": ref}
    log(f"lane: codes from the logic's training: DAC {codes['dac']}, phase {codes['phase']}, "
        f"lane {SLICE_LANE} deskew {codes['deskew']}, SPD deskew {codes['spd']}, ref {ref:.3f} V")

    # run the lane, and build the model eye meanwhile
    with ThreadPoolExecutor(max_workers=1) as pool:
        building = pool.submit(training.build, corner.workdir, training.EYE_TOP)
        figures, streams = run_lane(corner, mode, codes, decision, args.tx_duty)
        eye_binary = building.result()
    model_width = model_eye_width(eye_binary, corner.workdir, params_path, mode,
                                  streams["victim"], streams["neighbours"])
    log(f"lane: model eye {model_width:.3f} UI against {figures['eye_width_ui']:.3f} UI")

    figures.update({
        "eye_width_error_pct": measure.relative_error_pct(model_width, figures["eye_width_ui"]),
        "model_eye_width_ui": model_width,
        "behavioural_blocks": len(corner.stand_ins),
        "dac_code": codes["dac"],
        "phase_sel": codes["phase"],
        "deskew_code": codes["deskew"],
        "spd_code": codes["spd"],
        "ref_mv": ref * 1e3,
        "characterisation_s": seconds,
        "characterisation_cpu_min": cpu / 60,
        "bench_cpu_min": training.cpu_seconds() / 60,
    })
    summary = dict(figures, mode=mode, corner=corner.name, tx_duty=args.tx_duty, ui=UI,
                   t_first=T0 + PERIOD,
                   eye_centre=streams["eye_centre"], eye_centre_ref=streams["eye_centre_ref"],
                   settle=T0 + PERIOD + SETTLE_BITS * UI,
                   wavefile=f"lane_{mode}.txt")
    (corner.workdir / f"lane_{mode}.json").write_text(json.dumps(summary, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
