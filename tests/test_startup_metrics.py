from pathlib import Path

import numpy as np
import pytest

import waveforms as wf

SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "startup_metrics.py"

RELEASE_PERIOD = 20
RELEASE_S = wf.rising_edge(RELEASE_PERIOD) + 20e-9


def settling(count, glitch_at=None):
    """Held values from reset release: an exponential approach to 1.0 V, with an optional 2 mV glitch."""
    k = np.arange(1, count + 1)
    values = 1.0 - 0.1 * 0.5 ** (k - 1)
    if glitch_at is not None:
        values[glitch_at - 1] = values[-1] + 2e-3
    return values


def startup_raw(path, after_release, before_release=0.4, binary=True):
    periods = RELEASE_PERIOD + len(after_release) + 1
    hold_values = np.concatenate([np.full(RELEASE_PERIOD, before_release), after_release])
    time = wf.time_axis(periods)
    vectors = {
        "time": time,
        "clk": wf.clock(time),
        "held": wf.held(time, hold_values, track=lambda t: 1.0 + 0 * t),
        "rst_n": wf.step(time, RELEASE_S),
    }
    return wf.write_raw(path, vectors, binary=binary)


def run_script(raw):
    return wf.run_measurement(SCRIPT, raw)


@pytest.mark.parametrize("glitch_at, expected", [(None, 8), (10, 11)])
def test_known_settling_sequence(tmp_path, glitch_at, expected):
    raw = startup_raw(tmp_path / "startup.raw", settling(21, glitch_at))
    result, figures = run_script(raw)
    assert result.returncode == 0, result.stderr
    assert figures == {"settle_samples": expected}


def test_samples_count_from_reset_release(tmp_path):
    raw = startup_raw(tmp_path / "startup.raw", np.full(20, 0.999), before_release=1.0 - 0.3)
    result, figures = run_script(raw)
    assert result.returncode == 0, result.stderr
    assert figures == {"settle_samples": 1}


def test_ascii_file(tmp_path):
    raw = startup_raw(tmp_path / "startup.raw", settling(21, 10), binary=False)
    result, figures = run_script(raw)
    assert result.returncode == 0, result.stderr
    assert figures == {"settle_samples": 11}


def test_constant_wrong_held_value_fails(tmp_path):
    raw = startup_raw(tmp_path / "startup.raw", np.full(20, 0.4))
    result, figures = run_script(raw)
    assert result.returncode != 0
    assert "final held value" in result.stderr
    assert not figures


def test_fewer_than_sixteen_samples_fail(tmp_path):
    raw = startup_raw(tmp_path / "startup.raw", settling(15))
    result, figures = run_script(raw)
    assert result.returncode != 0
    assert "16 needed" in result.stderr
    assert not figures


def test_reset_never_released_fails(tmp_path):
    time = wf.time_axis(30)
    vectors = {"time": time, "clk": wf.clock(time), "held": np.ones_like(time),
               "rst_n": np.zeros_like(time)}
    result, figures = run_script(wf.write_raw(tmp_path / "startup.raw", vectors))
    assert result.returncode != 0
    assert "RST_N" in result.stderr
    assert not figures
