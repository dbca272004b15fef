"""Flow report readers"""

import re

CORNERS = ("slow", "cold", "fast")
CHECKS = ("setup", "hold")

# The bench's slow figures are the worse of the stock slow corner and the cold one
REPORTED = {"slow": ("slow", "cold"), "fast": ("fast",)}
NUMBER = r"(-?\d+(?:\.\d+)?)"

SECTION = re.compile(r"^== (\S+) (\S+)$")
WORST_SLACK = re.compile(rf"^worst slack (max|min) {NUMBER}$")
VIOLATIONS = re.compile(r"Number of violations = (\S+?)\.?$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.?$")
DESIGN_AREA = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.$")
DERATE = re.compile(r"^set_timing_derate\b(.*)$")
CLOCK = re.compile(r"^create_clock -name (\S+) -period (\S+) ")
CLOCK_PERIOD = re.compile(rf"^clock (\S+) {NUMBER}$")
MODULE = re.compile(r"^module ([\w$]+)\(")
CELL = re.compile(r"^([A-Za-z_][\w$]*) (\\\S+|[A-Za-z_][\w$]*)\s*\($")
PIN = re.compile(r"^\.(\w+)\((.+)\),?$")
BIT = re.compile(r"^(\w+)\[(\d+)\]$")


class ReportError(Exception):
    """A report is missing a section or holds a line that can't be read"""


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None


def corner_slacks(text):
    """Worst setup and hold slack at each corner, from the corner report."""
    slacks = {}
    section = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = SECTION.match(line)
        if match:
            section = (match.group(1), match.group(2))
            if section in slacks:
                raise ReportError(f"corner report: section {' '.join(section)} appears twice")
            slacks[section] = None
            continue
        if section is None or slacks[section] is not None:
            raise ReportError(f"corner report: unexpected line '{line}'")
        match = WORST_SLACK.match(line)
        side = "max" if section[1] == "setup" else "min"
        if not match or match.group(1) != side:
            raise ReportError(f"corner report: '{line}' under {' '.join(section)} can't be read")
        slacks[section] = float(match.group(2))
    for corner in CORNERS:
        for check in CHECKS:
            if slacks.get((corner, check)) is None:
                raise ReportError(f"corner report: no {check} slack at the {corner} corner")
    return {f"{check}_slack_{corner}_ns": slacks[(corner, check)]
            for corner in CORNERS for check in CHECKS}


def last_match(pattern, text, what):
    found = None
    for line in text.splitlines():
        match = pattern.search(line.strip())
        if match:
            found = match
    if found is None:
        raise ReportError(f"{what}: not found")
    return found


def route_figures(text):
    """Detailed-route DRC count, antenna nets and cell area, from the detailed-route log."""
    drc = last_match(VIOLATIONS, text, "route log, DRC violation count")
    antenna = last_match(ANTENNA_NETS, text, "route log, antenna check")
    area = last_match(DESIGN_AREA, text, "route log, design area")
    return {
        "drc_violations": number(drc.group(1), "DRC violation count"),
        "antenna_violations": number(antenna.group(1), "antenna violation count"),
        "cell_area_um2": number(area.group(1), "design area"),
        "utilisation_pct": number(area.group(2), "utilisation"),
    }


def sdc_figures(text, clock):
    """Derate (the smaller of early and late, in percent) and the clock's period, from the SDC."""
    early = late = period = None
    for line in text.splitlines():
        line = line.strip()
        match = DERATE.match(line)
        if match:
            words = match.group(1).split()
            if not words or ("-early" not in words and "-late" not in words):
                raise ReportError(f"SDC: '{line}' can't be read")
            value = number(words[-1], "SDC derate")
            if "-early" in words:
                early = value if early is None else max(early, value)
            if "-late" in words:
                late = value if late is None else min(late, value)
        match = CLOCK.match(line)
        if match and match.group(1) == clock:
            period = number(match.group(2), f"SDC period of {clock}")
    if early is None or late is None:
        raise ReportError("SDC: no early and late derate")
    if period is None:
        raise ReportError(f"SDC: no clock {clock}")
    return {"derate_pct": 100.0 * min(1.0 - early, late - 1.0), "period_ns": period}


def clock_periods(text):
    """Period of every clock that a timing session defined, in ns, from its clock report."""
    periods = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = CLOCK_PERIOD.match(line)
        if not match:
            raise ReportError(f"clock report: '{line}' can't be read")
        if match.group(1) in periods:
            raise ReportError(f"clock report: clock {match.group(1)} appears twice")
        periods[match.group(1)] = float(match.group(2))
    if not periods:
        raise ReportError("clock report: no clock")
    return periods


def netlist_flops(text, top):
    """Q net of every flop in the synthesised netlist of top, as Yosys writes it."""
    flops = []
    module = cell = None
    ended = False
    for line in text.splitlines():
        line = line.strip()
        if cell is not None:
            if line == ");":
                pins = cell[1]
                if ("CLK" in pins or "CLK_N" in pins) and "Q" in pins:
                    flops.append(pins["Q"].lstrip("\\").strip())
                cell = None
                continue
            match = PIN.match(line)
            if not match:
                raise ReportError(f"netlist: '{line}' in cell {cell[0]} can't be read")
            cell[1][match.group(1)] = match.group(2)
            continue
        match = MODULE.match(line)
        if match:
            module = match.group(1)
            continue
        if line == "endmodule":
            ended = ended or module == top
            module = None
            continue
        match = CELL.match(line)
        if match and module is not None:
            cell = (match.group(2), {})
            continue
        if line.startswith("."):
            raise ReportError(f"netlist: pin '{line}' outside a cell")
    if cell is not None or not ended:
        raise ReportError(f"netlist: module {top} is missing or cut short")
    if not flops:
        raise ReportError(f"netlist: module {top} holds no flop")
    return flops


def kept_flops(text, top, names):
    """Flops of each register in names, found by their Q nets' last hierarchical name."""
    counts = dict.fromkeys(names, 0)
    for net in netlist_flops(text, top):
        match = BIT.match(net.rsplit(".", 1)[-1])
        if match and match.group(1) in counts:
            counts[match.group(1)] += 1
    return counts


def combine(tops):
    """Bench figures from each top's: worst slack and derate, longest period, sums."""
    values = list(tops.values())
    if not values:
        raise ReportError("no top was reported")
    figures = {}
    for reported, corners in REPORTED.items():
        for check in CHECKS:
            figures[f"{check}_slack_{reported}_ns"] = min(
                top[f"{check}_slack_{corner}_ns"] for top in values for corner in corners)
    figures["derate_pct"] = min(top["derate_pct"] for top in values)
    figures["period_ns"] = max(top["period_ns"] for top in values)
    figures["drc_violations"] = sum(top["drc_violations"] for top in values)
    figures["antenna_violations"] = sum(top["antenna_violations"] for top in values)
    figures["core_area_um2"] = sum(top["cell_area_um2"] for top in values)
    return figures
