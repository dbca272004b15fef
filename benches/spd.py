#!/usr/bin/env python3
"""spd bench: the SPD on its own ring's tap

At its corner and temperature the bench runs the extracted ring with its DAC, clk_rx, the long
route's forwarded clock and the tap loads, finds the lock band from its own ring table and lock
sweeps, runs the clock path at the band's middle, where training sets the DAC, and replays one
rising and one falling edge of the tap recorded there into the SPD, its clock from the SPD
deskew. It prints both samplers' instants on each tap edge, the dead band on each, and the edge
skew, the early sampler's instant on a falling edge less that on a rising one.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from characterise import centre_tap  # noqa: E402
from characterisation.common import CharacterisationError  # noqa: E402
from characterisation.spd import spd_tap_instants  # noqa: E402
from lanedeck import Corner, log, thread_cpu_seconds  # noqa: E402

# the forwarded clock and clock path whose tap the SPD samples
MODE = "long"


def figures(instants):
    """The printed figures in ps from {(sampler, polarity): seconds}."""
    ps = {key: value * 1e12 for key, value in instants.items()}
    return {
        "early_ps": ps[("early", 1)],
        "late_ps": ps[("late", 1)],
        "early_fall_ps": ps[("early", -1)],
        "late_fall_ps": ps[("late", -1)],
        "dead_band_ps": ps[("late", 1)] - ps[("early", 1)],
        "dead_band_fall_ps": ps[("late", -1)] - ps[("early", -1)],
        "edge_skew_ps": ps[("early", -1)] - ps[("early", 1)],
    }


def main():
    corner = Corner()
    cpu = {}
    try:
        code, (time, volts) = centre_tap(corner, MODE, cpu)
        before = thread_cpu_seconds()
        instants = spd_tap_instants(corner, "spd_tap", time, volts)
        replay = thread_cpu_seconds() - before
    except CharacterisationError as error:
        raise SystemExit(f"spd: {error}") from None
    log(f"spd: DAC code {code} at the lock band's middle; ngspice CPU {sum(cpu.values()):.0f} s "
        f"for the ring, lock and clock-path runs and {replay:.0f} s for the replay")
    print(f"dac_code = {code}")
    print(f"spd_cpu_min = {(sum(cpu.values()) + replay) / 60:.2f}")
    for name, value in figures(instants).items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
