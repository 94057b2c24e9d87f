"""Largest gate-source and gate-drain voltage of every MOS device that a bench instantiates."""

import re
import sys
from pathlib import Path

import numpy as np

from measure import MeasurementError, load_vectors, print_figures, raw_path
from rawfile import RawFileError

MOS_MODEL = re.compile(r"sg13_\w+_[np]mos")
KIT_DEVICE = re.compile(r"sg13_\w+|cap_\w+|rppd|rhigh|rsil|npn13g2\w*")


def logical_lines(path):
    """Lines with continuations joined and comments removed, in lower case as ngspice reads them."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$", 1)[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise MeasurementError(f"{path}: continuation with no line before it")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)
    return lines


def read_deck(deck):
    """Top-level lines of the deck and the subcircuits of the files that it includes."""
    deck = Path(deck)
    try:
        top = logical_lines(deck)
    except OSError as error:
        raise MeasurementError(f"{deck}: cannot read ({error.strerror})") from None

    subcircuits = {}
    for line in top:
        fields = line.split()
        if fields[0] == ".include":
            included = deck.parent / fields[1].strip("'\"")
            try:
                read_subcircuits(logical_lines(included), subcircuits)
            except OSError as error:
                raise MeasurementError(f"{included}: cannot read ({error.strerror})") from None
    if not subcircuits:
        raise MeasurementError(f"{deck}: includes no subcircuit")
    return strip_subcircuits(top), subcircuits


def read_subcircuits(lines, subcircuits):
    name = None
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            name = fields[1]
            subcircuits[name] = {"ports": fields[2:], "lines": []}
        elif fields[0] == ".ends":
            name = None
        elif name is not None:
            subcircuits[name]["lines"].append(line)


def strip_subcircuits(lines):
    """The deck's own lines, without any subcircuit that it defines inline."""
    kept, depth = [], 0
    for line in lines:
        word = line.split()[0]
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif depth == 0:
            kept.append(line)
    return kept


def instance_fields(line):
    """Nets and model or subcircuit name of an X line; parameters (name=value) are dropped."""
    fields = [field for field in line.split() if "=" not in field]
    return fields[1:-1], fields[-1]


def devices(lines, subcircuits, prefix="", nets=None):
    """Every MOS device as (name, drain, gate, source) with nets spelled as ngspice saves them."""
    nets = nets or {}
    found = []
    for line in lines:
        if not line.startswith("x"):
            continue
        name = line.split()[0]
        terminals, model = instance_fields(line)
        spelled = [nets.get(net, f"{prefix}{net}" if net != "0" else "0") for net in terminals]
        if model in subcircuits:
            ports = subcircuits[model]["ports"]
            if len(ports) != len(terminals):
                raise MeasurementError(f"{prefix}{name}: {len(terminals)} nets for {len(ports)} ports of {model}")
            inner = dict(zip(ports, spelled))
            found += devices(subcircuits[model]["lines"], subcircuits, f"{prefix}{name}.", inner)
        elif MOS_MODEL.fullmatch(model):
            if len(terminals) != 4:
                raise MeasurementError(f"{prefix}{name}: a MOS device needs four nets")
            drain, gate, source, _ = spelled
            found.append((f"{prefix}{name}", drain, gate, source))
        elif not KIT_DEVICE.fullmatch(model):
            raise MeasurementError(f"{prefix}{name}: unknown subcircuit {model}")
    return found


def measure(deck, supply, path):
    top, subcircuits = read_deck(deck)
    mos = devices(top, subcircuits)
    if not mos:
        raise MeasurementError(f"{deck}: no MOS device in any instance")

    names = sorted({net for _, drain, gate, source in mos for net in (drain, gate, source)} - {"0"})
    vectors = load_vectors(path, ["time", supply] + names)
    vectors["0"] = np.zeros_like(vectors["time"])
    supply_mean = float(np.mean(vectors[supply]))
    if supply_mean <= 0:
        raise MeasurementError(f"{path}: supply {supply} has no positive mean")

    largest = {}
    for name, drain, gate, source in mos:
        swing = max(np.max(np.abs(vectors[gate] - vectors[source])),
                    np.max(np.abs(vectors[gate] - vectors[drain])))
        block = name.split(".")[0]
        largest[block] = max(largest.get(block, 0.0), float(swing))

    figures = {"device_stress_v": max(largest.values())}
    for block, value in largest.items():
        figures[f"{block}_stress_v"] = value
        figures[f"{block}_stress_ratio"] = value / supply_mean
    return figures


def main(argv):
    script = Path(argv[0]).name
    if len(argv) not in (3, 4):
        print(f"usage: {script} DECK SUPPLY [RAW_FILE]", file=sys.stderr)
        return 1
    try:
        path = raw_path("stress.raw", [argv[0]] + argv[3:])
        figures = measure(argv[1], argv[2].lower(), path)
    except (MeasurementError, RawFileError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
