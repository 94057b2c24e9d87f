"""Model bench: fit the real-number model at one corner and compare it with the transistors.

Runs as a signoff command bench. It simulates the track-and-hold and
protection benches and the whole-cell record through the corner's header and
netlist, fits the model, runs the model on the record's stimulus in Icarus and
prints the largest difference of the held samples.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_fit
from measure import Clock, MeasurementError, load_vectors, print_figures
from rawfile import RawFileError
from sample_metrics import record

ROOT = Path(__file__).resolve().parent.parent
DISCARDED = 8
RECORDED = 16
RESET_RELEASE_NS = 50.05
TONE = {"offset_v": 0.6, "amplitude_v": 0.4, "frequency_hz": 4.375e6}
MATCH_TOLERANCE_NS = 0.02
LISTED_CELLS = ("clamp", "detector", "bootswitch", "phasegen", "holdarray")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not run by signoff: {', '.join(missing)} unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise MeasurementError(f"{name} names no file: {os.environ[name]}")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])


def without_cells(lines, folder):
    """Lines with every include expanded in place, less the listed cells, which the netlist holds."""
    body = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = (folder / words[1]).resolve()
            if target.parent == ROOT / "circuit":
                if target.stem not in LISTED_CELLS:
                    body += without_cells(target.read_text().splitlines(), target.parent)
                continue
            line = f".include {target}"
        body.append(line)
    return body


def run_deck(run_dir, deck):
    """Simulate a bench deck with the corner's header and the signed-off netlists in place of the cells."""
    lines = (ROOT / "bench" / deck).read_text().splitlines()
    body = without_cells(lines[1:], ROOT / "bench")
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], stdcells]
    text = "\n".join([lines[0], *(f".include {path}" for path in includes), *body]) + "\n"
    name = Path(deck).stem
    (run_dir / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=run_dir,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    log_path = run_dir / f"{name}.log"
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if result.returncode != 0 or not log or re.search(r"^\s*Error|aborted|too small", log, re.MULTILINE):
        raise MeasurementError(f"ngspice failed on {deck}; see {run_dir / (name + '.log')}")


# record testbenches, their images and logs
RECORDS = {
    "single": (("model/halo_model.sv", "rtl/halo_ctrl.sv", "model/record_tb.sv"), "record.vvp", "model.log"),
    "differential": (("model/halo_model.sv", "model/halo_diff_model.sv", "rtl/halo_ctrl.sv",
                      "model/diff_record_tb.sv"), "diff_record.vvp", "diff_model.log"),
}


def model_output(run_dir, fit, clock, stop_ns, tone, kind="single"):
    """Printed lines of the model's record testbench with the control logic."""
    sources, image_name, log_name = RECORDS[kind]
    image = run_dir / image_name
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *(str(ROOT / source) for source in sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed: {compiled.stderr.strip()}")

    stimulus = {**tone, "first_rise_ns": clock["first_rise_ns"], "period_ns": clock["period_ns"],
                "high_ns": clock["high_ns"], "reset_ns": RESET_RELEASE_NS, "stop_ns": stop_ns}
    arguments = model_fit.plusargs(fit) + [f"+{name}={value:.9g}" for name, value in stimulus.items()]
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    (run_dir / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"the model's run failed; see {run_dir / log_name}")
    return result.stdout


def run_model(run_dir, fit, clock, stop_ns, tone):
    """Held values of the model with the control logic, by time in ns."""
    return model_samples(model_output(run_dir, fit, clock, stop_ns, tone))


def run_diff_model(run_dir, fit, clock, stop_ns, tone):
    """Held values of the differential model and of its sides, as (times, values) by name.

    The tone's amplitude_v is that of each pad, so the differential swing is twice it.
    """
    text = model_output(run_dir, fit, clock, stop_ns, tone, kind="differential")
    return {name: model_samples(text, name) for name in ("held", "held_p", "held_n")}


def model_samples(text, name="held"):
    times, values = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == name:
            if len(words) != 3:
                raise MeasurementError(f"unreadable model line: {line!r}")
            try:
                times.append(float(words[1]))
                values.append(float(words[2]))
            except ValueError as error:
                raise MeasurementError(f"unreadable model line: {line!r}") from error
    if not times:
        raise MeasurementError(f"the model printed no {name} values")
    return np.array(times), np.array(values)


def clock_timing(clock):
    period = float(np.mean(np.diff(clock.rising))) * 1e9
    highs = [fall - clock.last_rising(fall) for fall in clock.falling if clock.last_rising(fall) is not None]
    return {"first_rise_ns": clock.rising[0] * 1e9, "period_ns": period, "high_ns": float(np.mean(highs)) * 1e9}


def held_error(model_times, model_values, instants_ns, transistor_values):
    """Largest difference between the model's and the transistors' held samples, in V."""
    differences = []
    for instant, value in zip(instants_ns, transistor_values):
        index = int(np.argmin(np.abs(model_times - instant)))
        if abs(model_times[index] - instant) > MATCH_TOLERANCE_NS:
            raise MeasurementError(f"the model has no held value at {instant:.3f} ns")
        differences.append(model_values[index] - value)
    differences = np.array(differences)
    return float(np.max(np.abs(differences))), differences


def fit_corner(run_dir, vdd):
    run_deck(run_dir, "track_hold.spice")
    run_deck(run_dir, "model_protection.spice")
    fit = {"vdd2_v": vdd}
    fit.update(model_fit.track_hold(model_fit.load_track_hold(run_dir / "track_hold.raw")))
    fit.update(model_fit.clamp_iv(model_fit.load_clamp_iv(run_dir / "clamp_iv.raw")))
    fit.update(model_fit.clamp_iv(model_fit.load_clamp_iv(run_dir / "clamp_dd_iv.raw"), suffix="_dd"))
    fit.update(model_fit.detector(model_fit.load_detector(run_dir / "detector.raw")))
    return fit


def main():
    try:
        run_dir, vdd = environment()
        shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run_dir)
        fit = fit_corner(run_dir, vdd)

        run_deck(run_dir, "model_record.spice")
        vectors = load_vectors(run_dir / "model_record.raw", ["time", "clk", "held", "enable"])
        clock, phases, samples = record(vectors, DISCARDED, RECORDED)
        instants_ns = np.array([rise - 1e-9 for _, rise in phases]) * 1e9

        model_fit_only = {name: value for name, value in fit.items()
                          if name not in ("delay_rising_ns", "delay_falling_ns", "phase_delay_ns",
                                          "tau_residual_ns", "pedestal_residual_mv")}
        times, values = run_model(run_dir, model_fit_only, clock_timing(clock),
                                  vectors["time"][-1] * 1e9, TONE)
        error, differences = held_error(times, values, instants_ns, samples)
    except (MeasurementError, RawFileError, OSError, KeyError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1

    figures = {"held_error_mv": error * 1e3, "held_mean_error_mv": float(np.mean(differences)) * 1e3}
    figures.update(model_fit.flat(fit))
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
