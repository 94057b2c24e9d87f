import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import datasheet_plots as plots
import waveforms as wf
from measure import MeasurementError
from rawfile import RawFileError
from test_diff_sample_metrics import diff_raw, side_values
from test_sample_metrics import sample_raw, tone

SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "datasheet_plots.py"
MODEL_CASE = Path(__file__).resolve().parent / "cases" / "model_sfdr.csv"

EXTRACTED = """* The cells of bench test
* clamp, extracted by Magic
.subckt clamp PAD VDD2_E CLAMP_SOURCE VSS2
.ends clamp
* detector, extracted by Magic
.subckt detector PAD VDD2 VDD2_E RETURN VSS2
.ends detector
* bootswitch, extracted by Magic
.subckt bootswitch PAD HOLD PHI1 PHI1B VDD2 VSS2
.ends bootswitch
* phasegen, extracted by Magic
.subckt phasegen CLK SAMPLE_EN PHI1 PHI1B PHI1E VDD2 VSS2
.ends phasegen
* holdarray, extracted by Magic
.subckt holdarray HOLD BOT PHI1E VSS2
.ends holdarray
"""

SCHEMATIC = EXTRACTED.replace(", extracted by Magic", "")
MACRO = """* The cells of bench test
* phasegen, extracted by Magic
.subckt phasegen CLK SAMPLE_EN PHI1 PHI1B PHI1E VDD2 VSS2
.ends phasegen
* halo_macro, extracted by Magic
.subckt halo_macro PAD PAD_CLAMP CLAMP_SOURCE PAD_CLAMP_DD CLAMP_DD_SOURCE HOLD BOT PHI1 PHI1B PHI1E VDD2 VSS2
.ends halo_macro
"""

STRESS_PEAKS = {"tt": 2.31, "ss_cold": 2.45, "ss_hot": 2.52, "ff_cold": 2.2, "ff_hot": 2.38}
RON = {corner: [18.0 + index, 19.5 + index, 21.0 + index, 23.0 + index, 25.5 + index]
       for index, corner in enumerate(plots.CORNERS)}
SETTLE_US = 10


# run folders as signoff leaves them

def run_folder(top, bench, name, cells=EXTRACTED):
    folder = top / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells)
    return folder


def pulse(peak):
    time = np.linspace(0, 4e-9, 801)
    return time, peak * np.exp(-((time - 0.4e-9) / 0.3e-9) ** 2) + 1.8 * (time > 0.4e-9) * (time < 2.3e-9)


def add_sample(top):
    folder = run_folder(top, "sample", "tt")
    sample_raw(folder / "sample.raw", tone(harmonics=[(2, -66), (3, -70)]))


def add_stress(top, peaks=STRESS_PEAKS):
    for corner, peak in peaks.items():
        folder = run_folder(top, "stress", corner)
        time, pad = pulse(peak)
        wf.write_raw(folder / "peak.raw", {"time": time, "v(pad_peak_v)": pad})


def add_powerup(top, peaks=None, spelling="{}"):
    peaks = peaks or {corner: 0.01 for corner in plots.CORNERS}
    for corner, peak in peaks.items():
        for ramp in plots.RAMPS_US:
            folder = run_folder(top, "powerup", f"{corner}_ramp_us_{spelling.format(ramp)}")
            (folder / "run.sp").write_text(f".param ramp_us={ramp}\n.param settle_us={SETTLE_US}\n")
            time = np.linspace(0, (SETTLE_US + ramp + 2) * 1e-6, 1001)
            start = SETTLE_US * 1e-6
            current = np.where(time >= start, peak * np.exp(-((time - start - 0.5e-6) / 0.2e-6) ** 2), 0.0)
            current[time < start] = 0.0
            wf.write_raw(folder / "peak.raw", {"time": time, "clamp_peak_ua": current})


def switch_log(values):
    lines = ["ron_mid_ohm = 2.1e+01", "ron_delta_ohm = 7.5e+00"]
    lines += [f"{name} = {value:.10e}" for (name, _), value in zip(plots.RON_INPUTS, values)]
    return "\n".join(lines) + "\nvgs_max_v = 1.0\n"


def add_switch(top):
    for corner, values in RON.items():
        folder = run_folder(top, "switch", corner)
        (folder / "run.log").write_text(switch_log(values))


def add_diff_sample(top):
    folder = run_folder(top, "diff_sample", "tt")
    harmonics = [(2, -60), (3, -95)]
    diff_raw(folder / "diff_sample.raw", side_values(1, harmonics=harmonics), side_values(-1, harmonics=harmonics))


@pytest.fixture(scope="module")
def signoff_run(tmp_path_factory):
    top = tmp_path_factory.mktemp("signoff") / "halo"
    add_sample(top)
    add_stress(top)
    add_powerup(top)
    add_switch(top)
    add_diff_sample(top.parent / "halo_diff")
    return top


def run_script(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)
    return result


def png_comments(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    comments, position = [], 8
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        if kind == b"tEXt":
            key, _, text = data[position + 8:position + 8 + length].partition(b"\x00")
            comments.append((key.decode(), text.decode("latin-1")))
        position += 12 + length
    return comments


# spectrum

def test_spectrum_marks_the_known_sfdr(signoff_run):
    data = plots.spectrum_data(plots.Runs([signoff_run]))
    assert data["sfdr_db"] == pytest.approx(66, abs=0.05)
    assert data["spur_mhz"] == pytest.approx(2 * 10 / 64, rel=1e-3)
    assert data["fundamental_mhz"] == pytest.approx(31 * 10 / 64, rel=1e-3)
    assert data["clock_mhz"] == pytest.approx(10, rel=1e-6)
    assert data["dbc"][31 - 1] == pytest.approx(0, abs=1e-9)
    assert data["dbc"][2 - 1] == pytest.approx(-66, abs=0.05)
    assert data["dbc"][29 - 1] == pytest.approx(-70, abs=0.05)
    assert data["count"] == 64


# stress

def test_stress_reads_every_corner(signoff_run):
    data = plots.stress_data(plots.Runs([signoff_run]))
    assert list(data["waves"]) == plots.CORNERS
    for corner, (_, _, pad) in data["waves"].items():
        assert pad.max() == pytest.approx(STRESS_PEAKS[corner] + 1.8, rel=1e-3)
    assert data["limit_v"] == 3.0


def test_stress_without_a_corner_fails(tmp_path):
    add_stress(tmp_path / "halo", {corner: 2.0 for corner in plots.CORNERS if corner != "ss_hot"})
    with pytest.raises(MeasurementError, match="ss_hot"):
        plots.stress_data(plots.Runs([tmp_path / "halo"]))


def test_stress_without_the_pad_vector_fails(tmp_path):
    top = tmp_path / "halo"
    add_stress(top)
    time = np.linspace(0, 4e-9, 11)
    wf.write_raw(top / "spec" / "stress" / "ff_cold" / "peak.raw", {"time": time, "v(gc)": time})
    with pytest.raises(MeasurementError, match="pad_peak_v"):
        plots.stress_data(plots.Runs([top]))


def test_stress_with_a_truncated_raw_fails(tmp_path):
    top = tmp_path / "halo"
    add_stress(top)
    raw = top / "spec" / "stress" / "tt" / "peak.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(RawFileError, match="truncated"):
        plots.stress_data(plots.Runs([top]))


# power-up

@pytest.mark.parametrize("worst, other, shown", [
    ("ff_hot", "ss_cold", ["tt", "ff_hot"]),
    ("ss_cold", "ff_hot", ["tt", "ss_cold"]),
    ("tt", "ff_hot", ["tt"]),
])
def test_powerup_finds_the_corner_with_the_largest_peak(tmp_path, worst, other, shown):
    peaks = {corner: 0.5 for corner in plots.CORNERS} | {worst: 3.0, other: 2.0}
    add_powerup(tmp_path / "halo", peaks)
    data = plots.powerup_data(plots.Runs([tmp_path / "halo"]))
    assert data["worst"] == worst
    assert data["shown"] == shown
    assert data["peaks"][worst] == pytest.approx(3.0, rel=1e-3)
    assert data["peaks"][other] == pytest.approx(2.0, rel=1e-3)


def test_powerup_time_counts_from_the_ramp(tmp_path):
    add_powerup(tmp_path / "halo")
    data = plots.powerup_data(plots.Runs([tmp_path / "halo"]))
    _, time, current = data["waves"]["tt", 10]
    assert time[0] == pytest.approx(0, abs=0.02e-6)
    assert time[-1] == pytest.approx(12e-6, rel=1e-6)
    assert time[np.argmax(current)] == pytest.approx(0.5e-6, abs=0.02e-6)


def test_powerup_folders_spelled_by_signoff_sim_are_found(tmp_path):
    add_powerup(tmp_path / "halo.sim.powerup", spelling="{}.0")
    data = plots.powerup_data(plots.Runs([tmp_path / "halo.sim.powerup"]))
    run = data["waves"]["tt", 1][0]
    assert run.folder.name == "tt_ramp_us_1.0"
    assert run.source == "signoff sim signoff/halo.toml powerup"


def test_powerup_without_settle_time_fails(tmp_path):
    add_powerup(tmp_path / "halo")
    (tmp_path / "halo" / "spec" / "powerup" / "tt_ramp_us_10" / "run.sp").write_text(".param ramp_us=10\n")
    with pytest.raises(MeasurementError, match="settle_us"):
        plots.powerup_data(plots.Runs([tmp_path / "halo"]))


@pytest.mark.parametrize("peaks, expected", [({"a": 1.0, "b": 2.0}, "b"), ({"a": 2.0, "b": 1.0}, "a")])
def test_largest_in_both_orders(peaks, expected):
    assert plots.largest(peaks) == expected


# switch

def test_switch_reads_the_five_values(signoff_run):
    data = plots.switch_data(plots.Runs([signoff_run]))
    assert data["input_v"] == [0.2, 0.4, 0.6, 0.8, 1.0]
    assert data["ron"]["ss_hot"] == pytest.approx(RON["ss_hot"])
    assert data["ron"]["tt"] == pytest.approx(RON["tt"])


@pytest.mark.parametrize("log, message", [
    ("ron_0p2_ohm = 1.8e+01\n", "ron_0p4_ohm is printed 0 times"),
    (switch_log(RON["tt"]) + "ron_0p6_ohm = 3.0e+01\n", "ron_0p6_ohm is printed 2 times"),
    (switch_log(RON["tt"]).replace("ron_0p8_ohm = 2.3", "ron_0p8_ohm = x2.3"), "not a number"),
])
def test_switch_log_without_its_figures_fails(tmp_path, log, message):
    path = tmp_path / "run.log"
    path.write_text(log)
    with pytest.raises(MeasurementError, match=message):
        plots.printed_figures(path, [name for name, _ in plots.RON_INPUTS])


# folders and labels

def test_netlist_labels(tmp_path):
    cases = {"core": EXTRACTED, "plain": SCHEMATIC,
             "switch": SCHEMATIC.replace("* bootswitch\n", "* bootswitch, extracted by Magic\n"),
             "macro": MACRO, "macro_schematic": MACRO.replace("* halo_macro, extracted by Magic", "* halo_macro")}
    labels = {}
    for name, text in cases.items():
        (tmp_path / name).mkdir()
        (tmp_path / name / "cells.spice").write_text(text)
        labels[name] = plots.netlist_label(tmp_path / name)
    assert labels == {"core": "extracted blocks", "plain": "schematic", "switch": "extracted bootswitch",
                      "macro": "extracted macro", "macro_schematic": "extracted phasegen"}


def test_source_commands():
    assert plots.source_command(Path("build/signoff/halo")) == "signoff run signoff/halo.toml"
    assert plots.source_command(Path("build/signoff/halo.sim.stress")) == "signoff sim signoff/halo.toml stress"


def test_bench_in_two_folders_fails(tmp_path):
    add_switch(tmp_path / "halo")
    add_switch(tmp_path / "halo.sim.switch")
    with pytest.raises(MeasurementError, match="both"):
        plots.switch_data(plots.Runs([tmp_path / "halo", tmp_path / "halo.sim.switch"]))


def test_runs_on_different_netlists_fail(tmp_path):
    add_switch(tmp_path / "halo")
    (tmp_path / "halo" / "spec" / "switch" / "ff_cold" / "cells.spice").write_text(SCHEMATIC)
    with pytest.raises(MeasurementError, match="differ in netlist: extracted blocks, schematic"):
        plots.switch_data(plots.Runs([tmp_path / "halo"]))


def test_missing_cells_file_fails(tmp_path):
    add_switch(tmp_path / "halo")
    (tmp_path / "halo" / "spec" / "switch" / "tt" / "cells.spice").unlink()
    with pytest.raises(MeasurementError, match="cells.spice"):
        plots.switch_data(plots.Runs([tmp_path / "halo"]))


def test_limits_come_from_the_locked_rows():
    assert plots.limit("sfdr", "min") == 60
    assert plots.limit("stress", "max") == 3.0
    assert plots.limit("powerup", "max") == 50
    with pytest.raises(MeasurementError, match="no max on row sfdr"):
        plots.limit("sfdr", "max")


# model sweep

def test_model_sweep_is_read_and_sorted():
    tables = plots.read_model_sweep(MODEL_CASE)
    assert tables["frequency"][:, 0] == pytest.approx([0.05, 0.125, 0.25, 0.484375])
    assert tables["frequency"][:, 3] == pytest.approx([78.2, 76.0, 74.1, 69.5])
    assert tables["amplitude"][:, 2] == pytest.approx([0.2, 0.4, 0.8])
    assert tables["amplitude"][:, 3] == pytest.approx([80.3, 75.0, 69.5])


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("sweep,fin_over_fs", "sweep,fin"), "first line after the comments"),
    (lambda text: text.replace("2.5,0.8,74.1", "2.5,0.8,abc"), "garbled number"),
    (lambda text: text.replace("frequency,0.05,0.5,0.8,78.2", "frequency,0.05,0.5,78.2"), "garbled row"),
    (lambda text: text.replace("frequency,0.05,0.5,0.8,78.2", "frequncy,0.05,0.5,0.8,78.2"), "garbled row"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("amplitude")),
     "0 rows of the amplitude sweep"),
    (lambda text: text.replace("amplitude,0.484375,4.84375,0.2", "amplitude,0.25,2.5,0.2"), "varies"),
    (lambda text: text.replace("74.1", "nan"), "non-finite"),
])
def test_garbled_model_sweep_fails(tmp_path, change, message):
    path = tmp_path / "model_sfdr.csv"
    path.write_text(change(MODEL_CASE.read_text()))
    with pytest.raises(MeasurementError, match=message):
        plots.read_model_sweep(path)


def test_missing_model_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        plots.read_model_sweep(tmp_path / "model_sfdr.csv")


# the whole script

def test_script_writes_every_plot_with_its_note(signoff_run, tmp_path):
    out = tmp_path / "plots"
    result = run_script(signoff_run, signoff_run.parent / "halo_diff", "--model", MODEL_CASE, "--out", out)
    assert result.returncode == 0, result.stderr
    names = sorted(path.name for path in out.iterdir())
    assert names == sorted(name for name, _ in plots.PLOTS.values())
    for path in out.iterdir():
        assert path.stat().st_size < plots.MAX_BYTES
        comments = dict(png_comments(path))
        assert comments["Comment"].startswith("Generated by bench/datasheet_plots.py from ")
    assert "signoff run signoff/halo.toml" in dict(png_comments(out / "stress_pad.png"))["Comment"]
    assert "model_sfdr.csv" in dict(png_comments(out / "model_sfdr.png"))["Comment"]
    assert "signoff/halo_diff.toml" in dict(png_comments(out / "diff_spectrum_tt.png"))["Comment"]


def test_diff_spectrum_cancels_the_second_harmonic(signoff_run):
    data = plots.diff_spectrum_data(plots.Runs([signoff_run.parent / "halo_diff"]))
    assert data["sfdr_db"] == pytest.approx(95, abs=0.1)
    assert data["count"] == 32


@pytest.mark.parametrize("removed, message", [
    ("spec/stress/ff_hot/peak.raw", "peak.raw: cannot read"),
    ("spec/switch", "no runs of bench switch"),
    ("spec/sample/tt", "no run folder tt"),
])
def test_script_with_a_missing_input_writes_nothing(signoff_run, tmp_path, removed, message):
    top = tmp_path / "halo"
    shutil.copytree(signoff_run, top)
    target = top / removed
    shutil.rmtree(target) if target.is_dir() else target.unlink()
    out = tmp_path / "plots"
    result = run_script(top, "--model", MODEL_CASE, "--out", out)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists() or not any(out.iterdir())


def test_script_without_the_model_sweep_fails(signoff_run, tmp_path):
    out = tmp_path / "plots"
    result = run_script(signoff_run, "--model", tmp_path / "model_sfdr.csv", "--out", out)
    assert result.returncode != 0
    assert "model_sfdr.csv: cannot read" in result.stderr
    assert not out.exists() or not any(out.iterdir())
