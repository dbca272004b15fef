#!/usr/bin/env python3
"""Package route bench

The route is a passive RLGC model with no supply, process or temperature in it, so no corner
bears on it, and the bench's configuration says so. usage: route.py long|short
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"-?[0-9.]+(?:[eE][-+]?[0-9]+)?"
LINE = re.compile(rf"^(\w+) = ({NUMBER})$")
# the deck prints the loss once and both ends' crosstalk from each neighbour
EXPECTED = {"loss_db": 1, "next_db": 2, "fext_db": 2}

# Element values of the first section of the victim-driven copy, read back from ngspice
SECTION = "xv.x1"
READOUT = {
    "section_c_v": "@c.{section}.cv[capacitance]",
    "section_c_vn1": "@c.{section}.cvn1[capacitance]",
    "section_c_vn2": "@c.{section}.cvn2[capacitance]",
    "section_l_v": "@l.{section}.lv[inductance]",
    "section_l_n1": "@l.{section}.ln1[inductance]",
    "section_l_n2": "@l.{section}.ln2[inductance]",
    "section_m_vn1": "@k.{section}.kvn1[coefficient]",
    "section_m_vn2": "@k.{section}.kvn2[coefficient]",
    "section_c_cp": "@c.{section}.ccp[capacitance]",
    "section_c_pair": "@c.{section}.cpair[capacitance]",
    "section_l_cp": "@l.{section}.lcp[inductance]",
    "section_l_cn": "@l.{section}.lcn[inductance]",
    "section_m_pair": "@k.{section}.kpair[coefficient]",
}


def log(message):
    print(message, file=sys.stderr, flush=True)


def read_lines(stdout, expected):
    """Values of the named lines of an ngspice run, each printed exactly as often as expected."""
    found = {name: [] for name in expected}
    for line in stdout.splitlines():
        text = line.strip()
        name = text.split(" ", 1)[0]
        if name not in expected:
            continue
        match = LINE.match(text)
        if not match or not math.isfinite(float(match.group(2))):
            raise SystemExit(f"route: garbled line {text!r}")
        found[name].append(float(match.group(2)))
    for name, count in expected.items():
        if len(found[name]) != count:
            raise SystemExit(f"route: {name} printed {len(found[name])} times, expected {count}")
    return found


def figures(stdout):
    """Loss, near-end and far-end crosstalk of an ngspice run."""
    return read_lines(stdout, EXPECTED)


def worse(next_db, fext_db):
    """Each neighbour's crosstalk at whichever end of the victim it is higher."""
    if len(next_db) != len(fext_db):
        raise SystemExit("route: near-end and far-end crosstalk differ in count")
    return [max(near, far) for near, far in zip(next_db, fext_db)]


def readout_lines(section=SECTION):
    """Control lines that print one section's coupling elements."""
    lines = []
    for name, vector in READOUT.items():
        lines.append(f"let {name} = {vector.format(section=section)}")
        lines.append(f'echo "{name} = $&{name}"')
    return lines


def coupling(stdout):
    """Capacitive and inductive coupling of one section, from its element values.

    The victim's c11 is its ground capacitance plus both couplings, and a clock line's is its
    ground capacitance plus the pair coupling. ngspice 45 reports a K element's coefficient as
    the mutual inductance k*sqrt(L1*L2) once the circuit is set up, so kl is taken back from it.
    """
    value = {name: values[0] for name, values in
             read_lines(stdout, {name: 1 for name in READOUT}).items()}
    c11 = value["section_c_v"] + value["section_c_vn1"] + value["section_c_vn2"]
    pairs = {
        "n1": (value["section_c_vn1"] / c11,
               value["section_m_vn1"] / math.sqrt(value["section_l_v"] * value["section_l_n1"])),
        "n2": (value["section_c_vn2"] / c11,
               value["section_m_vn2"] / math.sqrt(value["section_l_v"] * value["section_l_n2"])),
        "pair": (value["section_c_pair"] / (value["section_c_cp"] + value["section_c_pair"]),
                 value["section_m_pair"]
                 / math.sqrt(value["section_l_cp"] * value["section_l_cn"])),
    }

    # a ground capacitance at or below zero, or a coefficient outside 0 to 1, is no ladder
    if value["section_c_v"] <= 0 or value["section_c_cp"] <= 0:
        raise SystemExit("route: a section's ground capacitance is not positive")
    for name, (kc, kl) in pairs.items():
        if not (0 < kc < 0.5 and 0 < kl < 1):
            raise SystemExit(f"route: {name} coupling kc {kc:.4g}, kl {kl:.4g} is out of range")
    return pairs


def bench_deck(mode, package=None):
    """The route deck with its package include made absolute and the section readout added."""
    deck = (ROOT / "benches" / f"route_{mode}.sp").read_text()
    include = f".include ../package/{mode}_route.sp"
    if include not in deck:
        raise SystemExit(f"route: route_{mode}.sp does not include {mode}_route.sp")
    deck = deck.replace(include, f".include {package or ROOT / 'package' / f'{mode}_route.sp'}")
    return add_readout(deck)


def add_readout(deck):
    if deck.count(".endc") != 1:
        raise SystemExit("route: the deck needs exactly one .endc")
    return deck.replace(".endc", "\n".join(readout_lines()) + "\n.endc")


def simulate(deck, workdir, name):
    """Run a deck in batch mode and return its output."""
    path = Path(workdir) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
                            text=True)
    (Path(workdir) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"route: ngspice failed on {path} (exit {result.returncode})")
    return result.stdout


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("long", "short"):
        raise SystemExit("usage: route.py long|short")
    mode = sys.argv[1]
    if "SIGNOFF_DIR" not in os.environ:
        raise SystemExit("route: missing environment SIGNOFF_DIR (run through signoff)")
    workdir = Path(os.environ["SIGNOFF_DIR"])

    # simulate the route once
    log(f"route: simulating the {mode} route at 600 MHz")
    stdout = simulate(bench_deck(mode), workdir, f"route_{mode}")
    found = figures(stdout)
    pairs = coupling(stdout)
    for name, (kc, kl) in pairs.items():
        log(f"route: {name} coupling kc {kc:.4f}, kl {kl:.4f}")

    # print the figures
    print(f"loss_db = {found['loss_db'][0]:.6g}")
    for name in ("next_db", "fext_db"):
        for value in found[name]:
            print(f"{name} = {value:.6g}")
    for value in worse(found["next_db"], found["fext_db"]):
        print(f"xtalk_db = {value:.6g}")
    ratio = min(kl / kc for kc, kl in pairs.values())
    print(f"kl_over_kc = {ratio:.6g}")


if __name__ == "__main__":
    main()
