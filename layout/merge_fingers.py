#!/usr/bin/env python3
"""Finger merge for Magic's extraction"""

import argparse
import sys
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
EXCHANGED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def spice_number(text, where):
    lowered = text.lower()
    for suffix in sorted(SCALES, key=len, reverse=True):
        if lowered.endswith(suffix):
            mantissa, scale = lowered[:-len(suffix)], SCALES[suffix]
            break
    else:
        mantissa, scale = lowered, 1.0
    try:
        return float(mantissa) * scale
    except ValueError:
        raise NetlistError(f"{where}: '{text}' is not a number") from None


def joined_lines(text):
    """Yield (line number, line) with continuation lines joined to the line they continue."""
    number, pending = 0, None
    for index, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if pending is None:
                raise NetlistError(f"line {index}: continuation with no line before it")
            pending += " " + stripped[1:]
            continue
        if pending is not None:
            yield number, pending
        number, pending = index, stripped
    if pending is not None:
        yield number, pending


def parse_device(words, where):
    """A MOS instance: name, drain, gate, source, bulk, model and name=value sizes."""
    if len(words) < 7 or any("=" in word for word in words[1:6]):
        raise NetlistError(f"{where}: a device needs four nets, a model and its sizes")
    sizes = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"{where}: '{word}' is not a name=value size")
        key = key.lower()
        if key in sizes:
            raise NetlistError(f"{where}: {key} given twice")
        sizes[key] = spice_number(value, where)
    for key in ("w", "l"):
        if key not in sizes:
            raise NetlistError(f"{where}: the device has no {key}")
    return {"drain": words[1], "gate": words[2], "source": words[3], "bulk": words[4],
            "model": words[5], "sizes": sizes}


def parse_capacitor(words, where):
    if len(words) != 4:
        raise NetlistError(f"{where}: a capacitor needs two nodes and a value")
    return words[1], words[2], spice_number(words[3], where)


def parse(text):
    """Read one flat subcircuit: its title comments, .subckt line, devices and capacitors."""
    subckt, devices, capacitors, ended = None, [], [], False
    for number, line in joined_lines(text):
        where = f"line {number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if ended:
            raise NetlistError(f"{where}: '{line}' after .ends")
        head = words[0].lower()
        if head == ".subckt":
            if subckt is not None:
                raise NetlistError(f"{where}: a second .subckt; the netlist must be flat")
            subckt = words[1:]
        elif head == ".ends":
            ended = True
        elif subckt is None:
            raise NetlistError(f"{where}: '{line}' before .subckt")
        elif head[0] in "xm":
            devices.append(parse_device(words, where))
        elif head[0] == "c":
            capacitors.append(parse_capacitor(words, where))
        else:
            raise NetlistError(f"{where}: '{line}' is neither a MOS device nor a capacitor")
    if subckt is None or not subckt:
        raise NetlistError("no .subckt line")
    if not ended:
        raise NetlistError(f"subcircuit {subckt[0]} has no .ends")
    return subckt, devices, capacitors


def merge_devices(devices):
    """Group parallel fingers and give each group one instance with m.

    Fingers keep their own width and their count goes into m, so that each stays in its own
    model bin. A finger drawn the other way round brings its drain and source terms in
    exchanged, and each merged term is the mean over the group, so that m times it is the sum.
    """
    groups = {}
    for device in devices:
        sizes = device["sizes"]
        others = tuple(sorted((key, value) for key, value in sizes.items()
                              if key != "m" and key not in EXCHANGED))
        ends = tuple(sorted((device["drain"], device["source"])))
        key = (device["model"], device["gate"], device["bulk"], ends, others)
        terms = sorted(name for name in sizes if name in EXCHANGED)
        group = groups.setdefault(key, {"drain": device["drain"], "source": device["source"],
                                        "terms": terms, "count": 0.0,
                                        "sums": dict.fromkeys(terms, 0.0)})
        if terms != group["terms"]:
            raise NetlistError(f"parallel fingers of {device['model']} on {' '.join(ends)} "
                               f"give different junction terms ({terms} against {group['terms']})")
        swapped = device["drain"] != group["drain"]
        count = sizes.get("m", 1.0)
        group["count"] += count
        for term in terms:
            group["sums"][term] += count * sizes[EXCHANGED[term] if swapped else term]

    merged = []
    for (model, gate, bulk, _, others), group in groups.items():
        sizes = dict(others)
        sizes.update({term: total / group["count"] for term, total in group["sums"].items()})
        sizes["m"] = group["count"]
        merged.append({"drain": group["drain"], "gate": gate, "source": group["source"],
                       "bulk": bulk, "model": model, "sizes": sizes})
    merged.sort(key=lambda d: (d["model"], d["drain"], d["gate"], d["source"], d["bulk"],
                               d["sizes"]["l"], d["sizes"]["w"], sorted(d["sizes"].items())))
    return merged


def merge_capacitors(capacitors):
    totals = {}
    for first, second, value in capacitors:
        pair = tuple(sorted((first, second)))
        totals[pair] = totals.get(pair, 0.0) + value
    return sorted(totals.items())


def number_text(value):
    return f"{value:.10g}"


def size_text(sizes):
    order = ["w", "l", "ad", "as", "pd", "ps", "m"]
    keys = [k for k in order if k in sizes] + sorted(k for k in sizes if k not in order)
    return " ".join(f"{key}={number_text(sizes[key])}" for key in keys)


def write(subckt, devices, capacitors, title):
    lines = [f"* {title}", ".subckt " + " ".join(subckt)]
    for index, device in enumerate(devices):
        lines.append(f"X{index} {device['drain']} {device['gate']} {device['source']} "
                     f"{device['bulk']} {device['model']} {size_text(device['sizes'])}")
    for index, ((first, second), value) in enumerate(capacitors):
        lines.append(f"C{index} {first} {second} {number_text(value)}")
    lines.append(f".ends {subckt[0]}")
    return "\n".join(lines) + "\n"


def merge(text, title):
    subckt, devices, capacitors = parse(text)
    if not devices:
        raise NetlistError("the netlist holds no device")
    return write(subckt, merge_devices(devices), merge_capacitors(capacitors), title)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path, help="flat netlist from signoff extract")
    parser.add_argument("merged", type=Path, help="netlist to write")
    parser.add_argument("--title", required=True, help="first line of the merged netlist")
    arguments = parser.parse_args()

    # read and merge
    try:
        text = merge(arguments.extracted.read_text(), arguments.title)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {arguments.extracted}: {error}")

    # write and report
    arguments.merged.write_text(text)
    devices = sum(1 for line in text.splitlines() if line.startswith("X"))
    capacitors = sum(1 for line in text.splitlines() if line.startswith("C"))
    print(f"merge_fingers: wrote {arguments.merged} ({devices} devices, {capacitors} capacitors)")


if __name__ == "__main__":
    main()
