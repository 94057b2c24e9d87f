"""Icarus runs of the control logic: the self-checking bench and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BENCHES = [
    ("halo_ctrl_tb", ["model/halo_model.sv", "rtl/halo_ctrl.sv", "bench/halo_ctrl_tb.sv"], "failures"),
    ("halo_ctrl_reset_tb", ["rtl/halo_ctrl.sv", "bench/halo_ctrl_reset_tb.sv"], "unknown_outputs"),
]

FIGURE_LINE = re.compile(r"\s*(\w+)\s*=\s*(.*?)\s*")
COUNT = re.compile(r"\d+")


class BenchError(Exception):
    pass


def figure(output, name):
    """The count printed as 'name = N', which must be the output's only figure line."""
    values = []
    for line in output.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            continue
        if match.group(1) != name:
            raise BenchError(f"unexpected figure line {line.strip()!r}")
        values.append(match.group(2))

    if not values:
        raise BenchError(f"no '{name} = N' line")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name}' lines")
    if not COUNT.fullmatch(values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def run_bench(name, sources, figure_name, work):
    """Compile and run one bench in work, and return its figure."""
    binary = work / f"{name}.vvp"
    log = work / f"{name}.log"
    binary.unlink(missing_ok=True)

    try:
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-o", str(binary), *[str(source) for source in sources]],
            capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{name}: iverilog did not start: {error}") from error
    if compiled.stderr:
        print(compiled.stderr, end="", file=sys.stderr)
    if compiled.returncode != 0 or not binary.is_file():
        raise BenchError(f"{name}: iverilog failed with exit code {compiled.returncode}")

    try:
        result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work)
    except OSError as error:
        raise BenchError(f"{name}: vvp did not start: {error}") from error
    log.write_text(result.stdout + result.stderr)
    for line in (result.stdout + result.stderr).splitlines():
        if not FIGURE_LINE.fullmatch(line):
            print(f"{name}: {line}", file=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: vvp failed with exit code {result.returncode}, see {log}")

    try:
        return figure(result.stdout, figure_name)
    except BenchError as error:
        raise BenchError(f"{name}: {error}, see {log}") from error


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or "build/logic").resolve()
    work.mkdir(parents=True, exist_ok=True)

    status = 0
    for name, sources, figure_name in BENCHES:
        try:
            value = run_bench(name, [ROOT / source for source in sources], figure_name, work)
        except BenchError as error:
            print(f"logic_bench.py: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{figure_name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
