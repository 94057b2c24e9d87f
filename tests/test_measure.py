import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import waveforms as wf
from measure import MeasurementError, peak, time_average

BENCH = Path(__file__).resolve().parent.parent / "bench"


def bumps(first, second):
    time = np.linspace(0, 10e-9, 2001)
    values = first * np.exp(-((time - 3e-9) / 0.3e-9) ** 2) + second * np.exp(-((time - 7e-9) / 0.3e-9) ** 2)
    return time, values


@pytest.mark.parametrize("first, second, value, at", [(2.0, 1.5, 2.0, 3e-9), (1.5, 2.0, 2.0, 7e-9)])
def test_peak_returns_the_larger_of_two(first, second, value, at):
    time, values = bumps(first, second)
    found, when = peak(time, values)
    assert found == pytest.approx(value, rel=1e-6)
    assert when == pytest.approx(at, abs=1e-12)


def test_peak_of_negative_values_is_the_least_negative():
    time, values = bumps(-2.0, -1.5)
    found, _ = peak(time, values - 3.0)
    assert found == pytest.approx(-3.0, abs=1e-6)


def test_peak_of_empty_vector_fails():
    with pytest.raises(MeasurementError):
        peak(np.array([]), np.array([]))


def test_time_average_weights_by_time():
    time = np.array([0.0, 1.0, 1.001, 4.0])
    values = np.array([10.0, 10.0, 40.0, 40.0])
    assert time_average(time, values, 0.0, 4.0) == pytest.approx(32.5, abs=0.02)


# the peak script on a bench's raw file

def run_peak_script(raw):
    return subprocess.run([sys.executable, str(BENCH / "peak_metrics.py"), str(raw)],
                          capture_output=True, text=True)


# The test writer spells clk as v(clk), as ngspice does for a vector made from a voltage.
@pytest.mark.parametrize("name, first, second, printed", [
    ("pad_peak_v", 2.31, 1.9, "pad_peak_v = 2.31"),
    ("pad_peak_v", 1.9, 2.31, "pad_peak_v = 2.31"),
    ("clk", 1.0, 1.5, "clk = 1.5"),
])
def test_peak_script_prints_the_larger_peak(tmp_path, name, first, second, printed):
    time, values = bumps(first, second)
    raw = wf.write_raw(tmp_path / "peak.raw", {"time": time, name: values})
    result = run_peak_script(raw)
    assert result.returncode == 0
    assert result.stdout.strip() == printed


def test_peak_script_fails_on_a_truncated_file(tmp_path):
    time, values = bumps(2.0, 1.0)
    raw = wf.write_raw(tmp_path / "peak.raw", {"time": time, "pad_peak_v": values})
    raw.write_bytes(raw.read_bytes()[:-100])
    result = run_peak_script(raw)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_peak_script_fails_on_a_missing_file(tmp_path):
    result = run_peak_script(tmp_path / "none.raw")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_peak_script_fails_without_a_vector(tmp_path):
    time, _ = bumps(1.0, 1.0)
    raw = wf.write_raw(tmp_path / "peak.raw", {"time": time})
    assert run_peak_script(raw).returncode != 0
