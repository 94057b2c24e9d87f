"""Peak of each vector that a bench writes to peak.raw, printed under the vector's name."""

import re
import sys

from measure import MeasurementError, load_vectors, peak, run
from rawfile import read_raw


def bare(name):
    """ngspice writes a vector made from a voltage as v(NAME)."""
    match = re.fullmatch(r"[vi]\((.+)\)", name)
    return match.group(1) if match else name


def measure(path):
    names = [bare(name) for name in read_raw(path) if name != "time"]
    if not names:
        raise MeasurementError(f"{path}: no vector besides time")
    vectors = load_vectors(path, ["time"] + names)
    return {name: peak(vectors["time"], vectors[name])[0] for name in names}


if __name__ == "__main__":
    sys.exit(run(measure, "peak.raw"))
