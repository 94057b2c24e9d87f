"""Datasheet plots from the runs of the last sign-off and the model's SFDR sweep."""

import argparse
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

import diff_sample_metrics
import sample_metrics
from measure import MeasurementError, load_vectors
from rawfile import RawFileError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "bench/datasheet_plots.py"
LIMITS = ROOT / "signoff" / "halo.limits.toml"
DIFF_CONFIG = ROOT / "signoff" / "halo_diff.toml"
MAX_BYTES = 150_000
NOTE_CHARACTERS_PER_INCH = 17

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = {"tt": "#000000", "ss_cold": "#1f5fbf", "ss_hot": "#c0392b", "ff_cold": "#17a589", "ff_hot": "#d68910"}
DRAWN = ["clamp", "detector", "bootswitch", "phasegen", "holdarray"]
MACRO_LEVEL = ["halo_macro", "phasegen"]
RAMPS_US = [1, 10]
LINEAR_BELOW_UA = 1e-4
RON_INPUTS = [("ron_0p2_ohm", 0.2), ("ron_0p4_ohm", 0.4), ("ron_0p6_ohm", 0.6),
              ("ron_0p8_ohm", 0.8), ("ron_1p0_ohm", 1.0)]
MODEL_HEADER = "sweep,fin_over_fs,fin_mhz,amplitude_vpp,sfdr_db"
MODEL_SWEEPS = ["frequency", "amplitude"]


# run folders

@dataclass
class Run:
    folder: Path
    source: str
    netlist: str


def spellings(value):
    """Folder spellings of a condition's value: 1 from the configuration, 1.0 from signoff sim --at."""
    number = float(value)
    if number.is_integer():
        return [str(int(number)), str(number)]
    return [str(number)]


def source_command(folder):
    """The signoff command that fills a folder of that name."""
    config, sim, benches = Path(folder).name.partition(".sim.")
    if sim:
        return f"signoff sim signoff/{config}.toml {benches.replace('+', ' ')}"
    return f"signoff run signoff/{config}.toml"


def read_text(path):
    """A run's file as text; a file that cannot be read fails the plot."""
    try:
        return path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None


def netlist_label(folder):
    """Which drawn blocks a run simulated as extracted, from its cells.spice."""
    path = folder / "cells.spice"
    text = read_text(path)
    cells = re.findall(r"(?m)^\.subckt\s+(\S+)", text)
    if not cells:
        raise MeasurementError(f"{path}: defines no subcircuit")
    extracted = set(re.findall(r"(?m)^\* (\S+), extracted by ", text))
    # A whole-cell run takes the per-pad part as the one extracted macro, and the
    # phase generator beside it.
    if "halo_macro" in cells and set(MACRO_LEVEL) <= extracted:
        return "extracted macro"
    if set(DRAWN) <= extracted:
        return "extracted blocks"
    drawn = [name for name in DRAWN if name in extracted]
    return "extracted " + " and ".join(drawn) if drawn else "schematic"


class Runs:
    """Runs of the benches in one or more signoff output folders."""

    def __init__(self, folders):
        self.folders = [Path(folder) for folder in folders]

    def bench(self, name):
        found = [folder for folder in self.folders if (folder / "spec" / name).is_dir()]
        if not found:
            raise MeasurementError(f"no runs of bench {name} in {', '.join(map(str, self.folders))}")
        if len(found) > 1:
            raise MeasurementError(f"bench {name} has runs in both {found[0]} and {found[1]}")
        return found[0]

    def run(self, bench, corner, **conditions):
        """The plain run of a bench at a corner and conditions, without mismatch."""
        top = self.bench(bench)
        names = [corner]
        for key, value in conditions.items():
            names = [f"{name}_{key}_{spelled}" for name in names for spelled in spellings(value)]
        found = [top / "spec" / bench / name for name in names if (top / "spec" / bench / name).is_dir()]
        if not found:
            raise MeasurementError(f"{top / 'spec' / bench}: no run folder {names[0]}")
        if len(found) > 1:
            raise MeasurementError(f"{top / 'spec' / bench}: both {found[0].name} and {found[1].name}")
        return Run(found[0], source_command(top), netlist_label(found[0]))


def common(runs, what):
    """The one netlist label or source that every run of a plot shares."""
    values = sorted({getattr(run, what) for run in runs})
    if len(values) != 1:
        raise MeasurementError(f"the runs of one plot differ in {what}: {', '.join(values)}")
    return values[0]


def footnote(runs, where):
    return f"{common(runs, 'netlist')}, {common(runs, 'source')}, {where}"


def limit(name, bound, path=LIMITS):
    """A bound of a row of the locked limits, or of another configuration."""
    try:
        with open(path, "rb") as stream:
            rows = tomllib.load(stream).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    for row in rows:
        if row.get("name") == name and bound in row:
            return float(row[bound])
    raise MeasurementError(f"{path}: no {bound} on row {name}")


def printed_figures(path, names):
    """Figures printed as NAME = NUMBER in a run's log, each exactly once."""
    text = read_text(path)
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise MeasurementError(f"{path}: {name} is printed {len(found)} times, once needed")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise MeasurementError(f"{path}: {name} = {found[0]!r} is not a number") from None
        if not np.isfinite(figures[name]):
            raise MeasurementError(f"{path}: {name} is {found[0]}")
    return figures


def deck_parameter(path, name):
    """The last numeric .param NAME= of a run's deck, as ngspice takes it."""
    text = read_text(path)
    found = re.findall(rf"(?im)^\.param\s+{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise MeasurementError(f"{path}: no .param {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasurementError(f"{path}: .param {name}={found[-1]} is not a number") from None


def largest(peaks):
    """Key of the largest value; the first one on a tie."""
    if not peaks:
        raise MeasurementError("no peaks to compare")
    return max(peaks, key=lambda key: peaks[key])


# data of each plot

def spectrum_data(runs):
    run = runs.run("sample", "tt")
    vectors = load_vectors(run.folder / "sample.raw", ["time", "clk", "held", "enable"])
    clock, _, samples = sample_metrics.record(vectors)
    spectrum = sample_metrics.amplitudes(samples)
    figures = sample_metrics.spectral_figures(samples)
    clock_hz = 1 / float(np.median(np.diff(clock.rising)))
    bins = np.arange(len(spectrum))
    with np.errstate(divide="ignore"):
        dbc = 20 * np.log10(spectrum / spectrum[sample_metrics.FUNDAMENTAL_BIN])
    return {
        "note": footnote([run], "tt"),
        "source": run.source,
        "frequency_mhz": bins[1:] * clock_hz / len(samples) / 1e6,
        "dbc": dbc[1:],
        "fundamental_mhz": sample_metrics.FUNDAMENTAL_BIN * clock_hz / len(samples) / 1e6,
        "spur_mhz": figures["spur_bin"] * clock_hz / len(samples) / 1e6,
        "sfdr_db": float(figures["sfdr_db"]),
        "clock_mhz": clock_hz / 1e6,
        "count": len(samples),
        "limit_db": limit("sfdr", "min"),
        "title": "Held-sample spectrum at tt",
        "input": f"{2 * sample_metrics.INPUT_AMPLITUDE_V:g} Vpp through 200 ohm",
    }


def diff_spectrum_data(runs):
    run = runs.run("diff_sample", "tt")
    vectors = load_vectors(run.folder / "diff_sample.raw", ["time", "clk", "held_p", "held_n", "enable"])
    clock, _, held_p, held_n = diff_sample_metrics.side_records(vectors)
    samples = held_p - held_n
    fundamental = diff_sample_metrics.FUNDAMENTAL_BIN
    spectrum = sample_metrics.amplitudes(samples)
    figures = sample_metrics.spectral_figures(samples, fundamental, diff_sample_metrics.INPUT_AMPLITUDE_V)
    clock_hz = 1 / float(np.median(np.diff(clock.rising)))
    bins = np.arange(len(spectrum))
    with np.errstate(divide="ignore"):
        dbc = 20 * np.log10(spectrum / spectrum[fundamental])
    return {
        "note": footnote([run], "tt"),
        "source": run.source,
        "frequency_mhz": bins[1:] * clock_hz / len(samples) / 1e6,
        "dbc": dbc[1:],
        "fundamental_mhz": fundamental * clock_hz / len(samples) / 1e6,
        "spur_mhz": figures["spur_bin"] * clock_hz / len(samples) / 1e6,
        "sfdr_db": float(figures["sfdr_db"]),
        "clock_mhz": clock_hz / 1e6,
        "count": len(samples),
        "limit_db": limit("diff_sfdr", "min", DIFF_CONFIG),
        "title": "Differential held-sample spectrum at tt",
        "input": f"{diff_sample_metrics.INPUT_AMPLITUDE_V:g} Vpp on each pad in antiphase through 200 ohm",
    }


def stress_data(runs):
    waves = {}
    for corner in CORNERS:
        run = runs.run("stress", corner)
        vectors = load_vectors(run.folder / "peak.raw", ["time", "pad_peak_v"])
        waves[corner] = (run, vectors["time"], vectors["pad_peak_v"])
    runs = [run for run, _, _ in waves.values()]
    return {"waves": waves, "note": footnote(runs, "every corner, VDD2 on 10 pF from 0 V"),
            "source": common(runs, "source"), "limit_v": limit("stress", "max")}


def powerup_data(runs):
    waves = {}
    for corner in CORNERS:
        for ramp in RAMPS_US:
            run = runs.run("powerup", corner, ramp_us=ramp)
            vectors = load_vectors(run.folder / "peak.raw", ["time", "clamp_peak_ua"])
            start = deck_parameter(run.folder / "run.sp", "settle_us") * 1e-6
            after = vectors["time"] >= start
            if np.count_nonzero(after) < 2:
                raise MeasurementError(f"{run.folder / 'peak.raw'}: ends before the ramp starts at {start * 1e6:g} us")
            waves[corner, ramp] = (run, vectors["time"][after] - start, vectors["clamp_peak_ua"][after])
    peaks = {corner: max(float(waves[corner, ramp][2].max()) for ramp in RAMPS_US) for corner in CORNERS}
    worst = largest(peaks)
    shown = ["tt"] + [worst] * (worst != "tt")
    runs = [run for run, _, _ in waves.values()]
    return {"waves": waves, "peaks": peaks, "worst": worst, "shown": shown,
            "note": footnote(runs, " and ".join(shown)), "source": common(runs, "source"),
            "limit_ua": limit("powerup", "max")}


def switch_data(runs):
    ron = {}
    used = []
    for corner in CORNERS:
        run = runs.run("switch", corner)
        figures = printed_figures(run.folder / "run.log", [name for name, _ in RON_INPUTS])
        ron[corner] = [figures[name] for name, _ in RON_INPUTS]
        used.append(run)
    return {"note": footnote(used, "every corner"), "source": common(used, "source"),
            "input_v": [level for _, level in RON_INPUTS], "ron": ron}


def read_model_sweep(path):
    """Rows of the model's SFDR sweep by sweep name, each sorted along its own axis."""
    path = Path(path)
    lines = read_text(path).splitlines()
    rows = [(number, line.strip()) for number, line in enumerate(lines, 1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows or rows[0][1] != MODEL_HEADER:
        raise MeasurementError(f"{path}: the first line after the comments must be {MODEL_HEADER}")

    sweeps = {name: [] for name in MODEL_SWEEPS}
    for number, line in rows[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 5 or fields[0] not in sweeps:
            raise MeasurementError(f"{path}:{number}: garbled row {line!r}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: garbled number in {line!r}") from None
        if not all(np.isfinite(values)):
            raise MeasurementError(f"{path}:{number}: non-finite value in {line!r}")
        sweeps[fields[0]].append(values)

    tables = {}
    for name, column, fixed in [("frequency", 0, 2), ("amplitude", 2, 0)]:
        table = np.array(sweeps[name]).reshape(-1, 4)
        if len(table) < 2:
            raise MeasurementError(f"{path}: {len(table)} rows of the {name} sweep, 2 or more needed")
        if len(set(table[:, fixed])) != 1:
            raise MeasurementError(f"{path}: the {name} sweep varies more than its own axis")
        tables[name] = table[np.argsort(table[:, column], kind="stable")]
    return tables


def model_data(path):
    tables = read_model_sweep(path)
    return {"path": path, "tables": tables, "limit_db": limit("sfdr", "min")}


# drawing

def new_figure(width=6.4, height=4.0, columns=1):
    return plt.subplots(1, columns, figsize=(width, height), dpi=110)


def finish(figure, notes, path, source):
    width = int(NOTE_CHARACTERS_PER_INCH * figure.get_figwidth())
    lines = [line for note in notes for line in textwrap.wrap(note, width)]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=7.5, ha="left", va="bottom", color="#333333")
    figure.tight_layout(rect=(0, 0.035 + 0.03 * len(lines), 1, 1))
    comment = f"Generated by {SCRIPT} from {source}; do not edit."
    partial = path.with_name(path.name + ".partial")
    figure.savefig(partial, format="png", metadata={"Comment": comment, "Software": None})
    plt.close(figure)
    size = partial.stat().st_size
    if size > MAX_BYTES:
        partial.unlink()
        raise MeasurementError(f"{path.name} would be {size} bytes, more than {MAX_BYTES}")
    partial.replace(path)


def draw_spectrum(data, path):
    figure, axes = new_figure()
    floor = max(10 * np.floor(np.min(data["dbc"][np.isfinite(data["dbc"])]) / 10) - 10, -160)
    shown = np.maximum(data["dbc"], floor)
    axes.vlines(data["frequency_mhz"], floor, shown, color="#1f5fbf", linewidth=1.2)
    axes.plot(data["frequency_mhz"], shown, "o", color="#1f5fbf", markersize=3)

    spur_level = -data["sfdr_db"]
    axes.axhline(spur_level, color="#c0392b", linestyle="--", linewidth=0.9)
    axes.annotate("", xy=(data["spur_mhz"], 0), xytext=(data["spur_mhz"], spur_level),
                  arrowprops={"arrowstyle": "<->", "color": "#c0392b"})
    left = data["spur_mhz"] > data["clock_mhz"] / 4
    axes.text(data["spur_mhz"] + (-0.06 if left else 0.06), spur_level / 2, f"SFDR {data['sfdr_db']:.1f} dB",
              color="#c0392b", ha="right" if left else "left", va="center", fontsize=9)
    axes.axhline(-data["limit_db"], color="#777777", linestyle=":", linewidth=0.9,
                 label=f"SFDR limit {data['limit_db']:g} dB")

    axes.set_xlim(0, data["clock_mhz"] / 2 * 1.02)
    axes.set_ylim(floor, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("amplitude (dBc)")
    axes.set_title(f"{data['title']}, {data['count']} samples at "
                   f"{data['clock_mhz']:g} MS/s, fin {data['fundamental_mhz']:.4g} MHz", fontsize=10)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    notes = [data["note"] + f", {data['input']}, no window"]
    finish(figure, notes, path, data["source"])


def draw_stress(data, path):
    figure, axes = new_figure()
    for corner, (_, time, pad) in data["waves"].items():
        axes.plot(time * 1e9, pad, color=COLOURS[corner], linewidth=1.2,
                  label=f"{corner}, peak {pad.max():.2f} V")
    axes.axhline(data["limit_v"], color="#777777", linestyle=":", linewidth=0.9,
                 label=f"limit {data['limit_v']:g} V")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("pad voltage (V)")
    axes.set_title("Pad voltage under 0.3 A stress (2 ns, 200 ps rise, 50 ohm), VDD2 floating", fontsize=10)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(alpha=0.3)
    notes = [data["note"],
             "Mclamp conducts through its channel alone, since the models have no parasitic npn.",
             "The sg13_lv cards are fitted up to 1.5 V, so every curve above that is an extrapolation."]
    finish(figure, notes, path, data["source"])


def draw_powerup(data, path):
    figure, axes = new_figure()
    lowest = 0.0
    for corner in data["shown"]:
        for ramp, style in zip(RAMPS_US, ["-", "--"]):
            _, time, current = data["waves"][corner, ramp]
            axes.plot(time * 1e6, current, style, color=COLOURS[corner], linewidth=1.2,
                      label=f"{corner}, {ramp} us ramp, peak {current.max():.3g} uA")
            lowest = min(lowest, float(current.min()))
    axes.axhline(data["limit_ua"], color="#777777", linestyle=":", linewidth=0.9,
                 label=f"limit {data['limit_ua']:g} uA")

    # The currents span five decades, and displacement current can dip below
    # zero during a fast ramp, so the axis is linear around zero.
    axes.set_yscale("symlog", linthresh=LINEAR_BELOW_UA)
    axes.set_ylim(1.5 * lowest, data["limit_ua"] * 3)
    axes.set_xlabel("time from the start of the VDD2 ramp (us)")
    axes.set_ylabel("Mclamp current (uA)")
    axes.set_title("Mclamp current while VDD2 ramps from 0 to 1.32 V, pad at 0.6 V", fontsize=10)
    axes.legend(loc="lower right", fontsize=7.5)
    axes.grid(alpha=0.3)
    notes = [data["note"] + ", phase generator at rest",
             f"Of the five corners, {data['worst']} has the largest peak.",
             f"The current axis is linear below {LINEAR_BELOW_UA * 1e3:g} nA and logarithmic above."]
    finish(figure, notes, path, data["source"])


def draw_switch(data, path):
    figure, axes = new_figure()
    for corner, values in data["ron"].items():
        axes.plot(data["input_v"], values, "o-", color=COLOURS[corner], linewidth=1.2, markersize=4, label=corner)
    axes.set_xlabel("input voltage (V)")
    axes.set_ylabel("on-resistance (ohm)")
    axes.set_title("Sampling switch M_S on-resistance against input", fontsize=10)
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3)
    notes = [data["note"],
             "Bootstrapped from the corner's VDD2, measured in track with a +/-200 uA test current into HOLD."]
    finish(figure, notes, path, data["source"])


def draw_model(data, path):
    figure, (by_frequency, by_amplitude) = new_figure(width=8.0, height=3.8, columns=2)
    frequency, amplitude = data["tables"]["frequency"], data["tables"]["amplitude"]

    by_frequency.plot(frequency[:, 1], frequency[:, 3], "o-", color="#1f5fbf", markersize=3, linewidth=1.2)
    by_frequency.set_xlabel("input frequency (MHz)")
    by_frequency.set_title(f"against frequency, {frequency[0, 2]:g} Vpp", fontsize=10)

    by_amplitude.plot(amplitude[:, 2], amplitude[:, 3], "o-", color="#1f5fbf", markersize=3, linewidth=1.2)
    by_amplitude.set_xlabel("input amplitude (Vpp)")
    by_amplitude.set_title(f"against amplitude, fin {amplitude[0, 1]:.4g} MHz", fontsize=10)

    for axes in (by_frequency, by_amplitude):
        axes.axhline(data["limit_db"], color="#777777", linestyle=":", linewidth=0.9,
                     label=f"limit {data['limit_db']:g} dB")
        axes.set_ylabel("SFDR (dB)")
        axes.legend(loc="lower left", fontsize=8)
        axes.grid(alpha=0.3)
    figure.suptitle("SFDR of the real-number model (model, not transistors)", fontsize=11)
    notes = [f"real-number model, not transistors, from {data['path']}"]
    finish(figure, notes, path, str(data["path"]))


PLOTS = {
    "spectrum": ("spectrum_tt.png", draw_spectrum),
    "diff_spectrum": ("diff_spectrum_tt.png", draw_spectrum),
    "stress": ("stress_pad.png", draw_stress),
    "powerup": ("powerup_clamp.png", draw_powerup),
    "switch": ("switch_ron.png", draw_switch),
    "model": ("model_sfdr.png", draw_model),
}


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py")
    parser.add_argument("folders", nargs="*", default=["build/signoff/halo", "build/signoff/halo_diff"],
                        help="signoff output folders holding the runs (default build/signoff/halo and halo_diff)")
    parser.add_argument("--model", default="doc/model_sfdr.csv", help="the model's SFDR sweep")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("--only", default=",".join(PLOTS), help=f"some of {','.join(PLOTS)}")
    args = parser.parse_args(argv)
    chosen = args.only.split(",")
    if unknown := [name for name in chosen if name not in PLOTS]:
        parser.error(f"no plot {', '.join(unknown)}; there are {', '.join(PLOTS)}")

    # Every input is read before any file is written, so a missing one leaves no
    # plot half renewed.
    runs = Runs(args.folders)
    loaders = {
        "spectrum": lambda: spectrum_data(runs),
        "diff_spectrum": lambda: diff_spectrum_data(runs),
        "stress": lambda: stress_data(runs),
        "powerup": lambda: powerup_data(runs),
        "switch": lambda: switch_data(runs),
        "model": lambda: model_data(Path(args.model)),
    }
    data, errors = {}, []
    for name in chosen:
        try:
            data[name] = loaders[name]()
        except (MeasurementError, RawFileError) as error:
            errors.append(f"{name}: {error}")
    if errors:
        for error in errors:
            print(f"datasheet_plots.py: {error}", file=sys.stderr)
        return 1

    # plots
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in chosen:
        file_name, draw = PLOTS[name]
        try:
            draw(data[name], out / file_name)
        except MeasurementError as error:
            print(f"datasheet_plots.py: {name}: {error}", file=sys.stderr)
            return 1
        print(f"{out / file_name}: {(out / file_name).stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
