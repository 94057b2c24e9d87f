from pathlib import Path

import numpy as np
import pytest

import waveforms as wf

SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "input_cap.py"

TONE_HZ = 10e6
TRACK = (620e-9, 1320e-9)
STOP = 2020e-9


def clock(time):
    """Six sampling periods, then held high over TRACK and low after it."""
    running = np.where(time < 620e-9, wf.clock(time - 20e-9) * (time >= 20e-9), 0.0)
    held_high = wf.step(time, TRACK[0]) - wf.step(time, TRACK[1])
    return np.maximum(running, held_high)


def pad_raw(path, track_f, hold_f, sign=1.0, tone_v=0.02, binary=True):
    """A tone on 0.6 V and the current of a pad capacitance that changes with the clock, plus 1 uA of leakage."""
    time = np.arange(int(round(STOP / 20e-12)) + 1) * 20e-12
    omega = 2 * np.pi * TONE_HZ
    clk = clock(time)
    farads = np.where(clk > wf.VDD / 2, track_f, hold_f)
    vectors = {
        "time": time,
        "clk": clk,
        "pad": 0.6 + tone_v * np.sin(omega * time),
        "pad_current": sign * farads * tone_v * omega * np.cos(omega * time) + 1e-6,
    }
    return wf.write_raw(path, vectors, binary=binary)


def run_script(raw):
    return wf.run_measurement(SCRIPT, raw)


@pytest.mark.parametrize("track_f, hold_f", [(6.6e-12, 0.58e-12), (0.3e-12, 3e-12)])
def test_known_capacitance_in_each_phase(tmp_path, track_f, hold_f):
    result, figures = run_script(pad_raw(tmp_path / "input_cap.raw", track_f, hold_f))
    assert result.returncode == 0, result.stderr
    assert figures["track_pf"] == pytest.approx(track_f * 1e12, rel=0.01)
    assert figures["hold_pf"] == pytest.approx(hold_f * 1e12, rel=0.01)


def test_ascii_raw_file(tmp_path):
    result, figures = run_script(pad_raw(tmp_path / "input_cap.raw", 6.6e-12, 0.58e-12, binary=False))
    assert result.returncode == 0, result.stderr
    assert figures["hold_pf"] == pytest.approx(0.58, rel=0.01)


def test_swapped_current_sign_fails(tmp_path):
    result, figures = run_script(pad_raw(tmp_path / "input_cap.raw", 6.6e-12, 0.58e-12, sign=-1.0))
    assert result.returncode != 0
    assert "sign" in result.stderr
    assert figures == {}


def test_missing_tone_fails(tmp_path):
    result, _ = run_script(pad_raw(tmp_path / "input_cap.raw", 6.6e-12, 0.58e-12, tone_v=0.0))
    assert result.returncode != 0
    assert "no test tone" in result.stderr


def test_clock_that_never_stops_fails(tmp_path):
    time = wf.time_axis(20)
    vectors = {"time": time, "clk": wf.clock(time), "pad": 0.6 + 0 * time, "pad_current": 0 * time}
    result, _ = run_script(wf.write_raw(tmp_path / "input_cap.raw", vectors))
    assert result.returncode != 0
    assert "fewer than" in result.stderr


def test_missing_or_truncated_raw_file_fails(tmp_path):
    raw = pad_raw(tmp_path / "input_cap.raw", 6.6e-12, 0.58e-12)
    data = raw.read_bytes()
    raw.write_bytes(data[:len(data) // 2])
    assert run_script(raw)[0].returncode != 0
    assert run_script(tmp_path / "absent.raw")[0].returncode != 0


def test_missing_vector_fails(tmp_path):
    time = wf.time_axis(20)
    result, _ = run_script(wf.write_raw(tmp_path / "input_cap.raw", {"time": time, "clk": wf.clock(time)}))
    assert result.returncode != 0
    assert "pad" in result.stderr
