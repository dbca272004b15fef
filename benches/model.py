#!/usr/bin/env python3
"""Model bench"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lanedeck  # noqa: E402
import training  # noqa: E402
from characterisation.common import CharacterisationError  # noqa: E402
from characterisation.parameter_file import read_params  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# Slicer clock against data for a common supply step, worst direction, from the recorded
# supply-drift run (sweeps/drift.py, schematic blocks and the extracted ring); the budget assumes
# 5 mV of supply wander after training, because the deskew's drift is not tracked by the SPD loop.
DRIFT_S_PER_MV = {"tt": 3.59e-12, "ss_hot": 5.05e-12, "ff_cold": 2.57e-12}
SUPPLY_WANDER_MV = 5.0
FIGURES = ("phase_error_ui", "repair_word_clocks", "dac_code", "phase_sel", "spd_code",
           "deskew_code_8", "broken_lane")


def budget(params, sampling_error, drift, plot=None):
    """margin_ui and the budget terms from model/budget.py."""
    command = [sys.executable, str(ROOT / "model" / "budget.py"), str(params),
               "--sampling-error", f"{sampling_error:.6e}", "--drift", f"{drift:.6e}"]
    if plot:
        command += ["--plot", str(plot)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"model: budget.py failed: {result.stderr.strip()}")
    numbers = "\n".join(line for line in result.stdout.splitlines()
                         if not line.startswith("route ="))
    return training.require(training.parse_figures(numbers, "budget.py"),
                            ("margin_ui", "eye_width_ui", "margin_left_s", "margin_right_s"),
                            "budget.py")


def spd_dead_bands(params):
    """The model's dead band on a rising and on a falling tap edge in ps, late sampler less early,
    from the instants that the characterisation took on its replayed ring tap."""
    try:
        values, _ = read_params(params)
        instant = {name: values[name][1][0] for name in (
            "spd_early_rise", "spd_late_rise", "spd_early_fall", "spd_late_fall")}
    except (CharacterisationError, KeyError) as error:
        raise SystemExit(f"model: no SPD instants in {params}: {error}") from None
    return ((instant["spd_late_rise"] - instant["spd_early_rise"]) * 1e12,
            (instant["spd_late_fall"] - instant["spd_early_fall"]) * 1e12)


def main():
    corner = lanedeck.Corner()
    if corner.name not in DRIFT_S_PER_MV:
        raise SystemExit(f"model: no recorded supply drift for corner {corner.name}")
    lanedeck.log(f"model: {corner.name}, {corner.vdd} V")
    # Characterise the long route that the bench trains on; make params asks for both routes
    routes = tuple(os.environ.get("BENILO_MODEL_ROUTES", "long").split(","))
    params, binary, seconds, cpu = training.prepare(corner, routes)

    # the SPD dead band that the model takes, to read beside the spd bench's on its own ring
    rising, falling = spd_dead_bands(params)
    print(f"spd_dead_band_ps = {rising:.2f}")
    print(f"spd_dead_band_fall_ps = {falling:.2f}")

    # train 17 lanes with lane 3 open
    trained = training.train(binary, corner.workdir, params)
    for name in FIGURES:
        if name in trained:
            value = trained[name]
            print(f"{name} = {value:.6g}" if name == "phase_error_ui" else f"{name} = {value:.0f}")

    # forwarded clock below the tuning range at this corner
    flag = training.require(training.run_case(binary, corner.workdir, "out_of_range", params,
                                              ("long",)),
                            ("out_of_range_flag",), "case out_of_range")["out_of_range_flag"]
    print(f"out_of_range_flag = {flag:.0f}")

    # 1e-12 budget at the trained sampling point
    if "phase_error_ui" in trained:
        drift = DRIFT_S_PER_MV[corner.name] * SUPPLY_WANDER_MV
        terms = budget(params, trained["phase_error_ui"] * lanedeck.UI, drift,
                       corner.workdir / "bathtub.png")
        print(f"margin_ui = {terms['margin_ui']:.4f}")
        print(f"budget_eye_width_ui = {terms['eye_width_ui']:.4f}")
        lanedeck.log(f"model: 1e-12 margins {terms['margin_left_s'] * 1e12:.0f} ps left, "
                     f"{terms['margin_right_s'] * 1e12:.0f} ps right, drift term "
                     f"{drift * 1e12:.0f} ps")
    print(f"characterisation_s = {seconds:.1f}")
    print(f"characterisation_cpu_min = {cpu / 60:.2f}")
    print(f"bench_cpu_min = {training.cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    main()
