import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import waveforms as wf
from rawfile import RawFileError, read_raw

BENCH = Path(__file__).resolve().parent.parent / "bench"
SCRIPTS = ["sample_metrics.py", "startup_metrics.py"]


def vectors():
    time = np.linspace(0, 1e-6, 101)
    return {"time": time, "clk": np.sin(time * 1e7), "held": np.cos(time * 1e7)}


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    written = vectors()
    read = read_raw(wf.write_raw(tmp_path / "a.raw", written, binary=binary))
    assert list(read) == ["time", "v(clk)", "held"]
    for name, spelled in zip(written, read):
        assert read[spelled] == pytest.approx(written[name], rel=1e-14, abs=1e-300)


def test_file_written_by_ngspice(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "raw reader check\n"
        "V1 a 0 pulse(0 1 1n 100p 100p 5n 10n)\n"
        "R1 a b 1k\n"
        "C1 b 0 1p\n"
        ".control\n"
        "set num_threads=1\n"
        "tran 10p 20n\n"
        "let held = v(a) - v(b)\n"
        "write binary.raw time v(b) held\n"
        "set filetype=ascii\n"
        "write ascii.raw time v(b) held\n"
        ".endc\n"
        ".end\n"
    )
    assert shutil.which("ngspice"), "ngspice is needed to write a reference raw file"
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True)
    binary = read_raw(tmp_path / "binary.raw")
    ascii = read_raw(tmp_path / "ascii.raw")
    assert list(binary) == ["time", "v(b)", "held"]
    assert len(binary["time"]) > 100
    for name in binary:
        assert ascii[name] == pytest.approx(binary[name], rel=1e-12, abs=1e-18)
    assert binary["v(b)"].max() == pytest.approx(1.0, abs=0.01)
    assert binary["held"].max() > 0.9


def test_complex_data_is_refused(tmp_path):
    with pytest.raises(RawFileError, match="only real"):
        read_raw(wf.write_raw(tmp_path / "a.raw", vectors(), flags="complex"))


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("declared, message", [(102, "truncated"), (100, "beyond|more values")])
def test_wrong_point_count(tmp_path, binary, declared, message):
    raw = wf.write_raw(tmp_path / "a.raw", vectors(), binary=binary, declared_points=declared)
    with pytest.raises(RawFileError, match=message):
        read_raw(raw)


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_file(tmp_path, binary):
    raw = wf.write_raw(tmp_path / "a.raw", vectors(), binary=binary)
    raw.write_bytes(raw.read_bytes()[:-200])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(raw)


def test_file_cut_inside_its_header(tmp_path):
    raw = wf.write_raw(tmp_path / "a.raw", vectors())
    raw.write_bytes(raw.read_bytes()[:120])
    with pytest.raises(RawFileError):
        read_raw(raw)


def test_garbled_ascii_value(tmp_path):
    raw = wf.write_raw(tmp_path / "a.raw", vectors(), binary=False)
    text = raw.read_text().splitlines()
    text[-3] = "\tgarbage"
    raw.write_text("\n".join(text) + "\n")
    with pytest.raises(RawFileError, match="garbled"):
        read_raw(raw)


def test_non_finite_values(tmp_path):
    data = vectors()
    data["held"][50] = np.nan
    with pytest.raises(RawFileError, match="non-finite"):
        read_raw(wf.write_raw(tmp_path / "a.raw", data))


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "none.raw")


# each script on a bad file

def run_script(script, raw):
    return subprocess.run([sys.executable, str(BENCH / script), str(raw)], capture_output=True, text=True)


def full_record(path):
    time = wf.time_axis(90)
    clk = wf.clock(time)
    names = ["time", "clk", "held", "bot", "enable", "vdd2_ua", "rst_n"]
    data = {name: np.ones_like(time) for name in names}
    data.update(time=time, clk=clk)
    return wf.write_raw(path, data)


@pytest.mark.parametrize("script", SCRIPTS)
def test_truncated_raw_file_fails(tmp_path, script):
    raw = full_record(tmp_path / "run.raw")
    raw.write_bytes(raw.read_bytes()[:-1000])
    result = run_script(script, raw)
    assert result.returncode != 0
    assert "truncated" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("script", SCRIPTS)
def test_missing_raw_file_fails(tmp_path, script):
    result = run_script(script, tmp_path / "none.raw")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("script", SCRIPTS)
def test_garbled_header_fails(tmp_path, script):
    raw = full_record(tmp_path / "run.raw")
    raw.write_bytes(raw.read_bytes().replace(b"No. Points: ", b"No. Points: x", 1))
    result = run_script(script, raw)
    assert result.returncode != 0
    assert "not a count" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("script", SCRIPTS)
def test_run_folder_unset_fails(tmp_path, script):
    result = subprocess.run([sys.executable, str(BENCH / script)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
