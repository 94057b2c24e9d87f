import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import diff_sample_metrics as metrics
import waveforms as wf

SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "diff_sample_metrics.py"

ENABLED_PERIOD = 2
PERIODS = ENABLED_PERIOD + 1 + metrics.DISCARDED + metrics.RECORDED + 2


def side_values(sign, amplitude=0.4, harmonics=(), periods=PERIODS):
    """Held values of one side by period: a bin-15 sine in antiphase, with harmonics as (order, dBc)."""
    n = np.arange(periods + 1)
    theta = 2 * np.pi * 15 * n / 32 + 0.3
    values = 0.6 + sign * amplitude * np.sin(theta)
    for order, dbc in harmonics:
        values += amplitude * 10 ** (dbc / 20) * np.sin(order * (theta + (0 if sign > 0 else np.pi)) + 0.7)
    return values


def phase(time, start, stop):
    """High from start to stop of every period, 100 ps edges."""
    offset = np.mod(time, wf.PERIOD)
    return wf.VDD * (np.clip((offset - start) / wf.EDGE, 0, 1) - np.clip((offset - stop) / wf.EDGE, 0, 1))


def diff_raw(path, held_p, held_n, early_ns=0.3, overlap_ns=0.5, periods=PERIODS):
    time = wf.time_axis(periods)
    fall = wf.HALF + 0.2e-9
    vectors = {
        "time": time,
        "clk": wf.clock(time),
        "held_p": wf.held(time, held_p),
        "held_n": wf.held(time, held_n),
        "enable": wf.step(time, wf.falling_edge(ENABLED_PERIOD) + 0.3e-9),
        "vdd2_ua": np.full_like(time, 40.0),
    }
    for side in metrics.SIDES:
        vectors[f"phi1e_{side}"] = phase(time, 0.2e-9, fall)
        vectors[f"phi1_{side}"] = phase(time, 1e-9, fall + early_ns * 1e-9)
        phi1b_high = 1 - phase(time, 1e-9 - overlap_ns * 1e-9, fall + early_ns * 1e-9 + overlap_ns * 1e-9) / wf.VDD
        vectors[f"phi1b_{side}"] = wf.VDD * phi1b_high
    return wf.write_raw(path, vectors)


def run_script(raw):
    result = subprocess.run([sys.executable, str(SCRIPT), str(raw)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def test_even_harmonic_cancels_and_odd_stays(tmp_path):
    harmonics = [(2, -60), (3, -85)]
    raw = diff_raw(tmp_path / "diff_sample.raw", side_values(1, harmonics=harmonics),
                   side_values(-1, harmonics=harmonics))
    result, figures = run_script(raw)
    assert result.returncode == 0, result.stderr
    assert figures["side_hd2_dbc"] == pytest.approx(-60, abs=0.1)
    assert figures["hd2_dbc"] < -200
    assert figures["hd3_dbc"] == pytest.approx(-85, abs=0.1)
    assert figures["sfdr_db"] == pytest.approx(85, abs=0.1)
    assert figures["gain_db"] == pytest.approx(0, abs=0.01)
    assert figures["common_mode_v"] == pytest.approx(0.6, abs=1e-3)
    assert figures["vdd2_ua"] == pytest.approx(40, rel=1e-6)


def test_phase_gaps_known_answer(tmp_path):
    raw = diff_raw(tmp_path / "diff_sample.raw", side_values(1), side_values(-1), early_ns=0.3, overlap_ns=0.5)
    result, figures = run_script(raw)
    assert result.returncode == 0, result.stderr
    assert figures["early_gap_ns"] == pytest.approx(0.3, abs=0.01)
    assert figures["overlap_gap_ns"] == pytest.approx(0.5, abs=0.01)


def test_short_record_fails(tmp_path):
    periods = ENABLED_PERIOD + 1 + metrics.DISCARDED + 10
    raw = diff_raw(tmp_path / "diff_sample.raw", side_values(1, periods=periods), side_values(-1, periods=periods),
                   periods=periods)
    result, _ = run_script(raw)
    assert result.returncode != 0
    assert "hold phases" in result.stderr
