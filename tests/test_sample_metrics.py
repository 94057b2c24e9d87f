import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import sample_metrics
import waveforms as wf
from measure import load_vectors

SCRIPT = Path(__file__).resolve().parent.parent / "bench" / "sample_metrics.py"

ENABLED_PERIOD = 2
FIRST_RECORDED = ENABLED_PERIOD + 1 + sample_metrics.DISCARDED
LAST_RECORDED = FIRST_RECORDED + sample_metrics.RECORDED - 1
PERIODS = LAST_RECORDED + 2


def tone(amplitude=0.4, harmonics=(), nyquist=0.0):
    """Held values by period: a bin-31 sine with harmonics given as (order, dBc)."""
    n = np.arange(PERIODS + 1)
    theta = 2 * np.pi * 31 * n / 64 + 0.3
    values = 0.6 + amplitude * np.sin(theta)
    for order, dbc in harmonics:
        values += amplitude * 10 ** (dbc / 20) * np.sin(order * theta + 0.7 * order)
    return values + nyquist * np.cos(np.pi * n)


def sample_raw(path, hold_values, binary=True, track=None, droop=0.0, enable_at=None,
               vdd2=None, bot=None, periods=PERIODS):
    time = wf.time_axis(periods)
    if enable_at is None:
        enable_at = wf.falling_edge(ENABLED_PERIOD) + 0.3e-9
    vectors = {
        "time": time,
        "clk": wf.clock(time),
        "held": wf.held(time, hold_values, track, droop),
        "bot": np.zeros_like(time) if bot is None else bot(time),
        "enable": wf.step(time, enable_at),
        "vdd2_ua": np.full_like(time, 25.0) if vdd2 is None else vdd2(time),
    }
    return wf.write_raw(path, vectors, binary=binary)


def run_script(*arguments, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


# spectrum

def test_known_sine_gives_its_sfdr(tmp_path):
    raw = sample_raw(tmp_path / "sample.raw", tone(harmonics=[(2, -66), (3, -70)]))
    result, figures = run_script(raw)
    assert result.returncode == 0, result.stderr
    assert figures["sfdr_db"] == pytest.approx(66, abs=1)
    assert figures["spur_bin"] == 2
    assert figures["gain_db"] == pytest.approx(0, abs=0.01)


def test_harmonics_land_in_their_bins():
    samples = tone(harmonics=[(2, -66), (3, -70)])[FIRST_RECORDED:LAST_RECORDED + 1]
    spectrum = sample_metrics.amplitudes(samples)
    assert spectrum[31] == pytest.approx(0.4, rel=1e-6)
    assert spectrum[2] == pytest.approx(0.4 * 10 ** (-66 / 20), rel=1e-3)
    assert spectrum[29] == pytest.approx(0.4 * 10 ** (-70 / 20), rel=1e-3)
    others = np.delete(spectrum[1:], [2 - 1, 29 - 1, 31 - 1])
    assert others.max() < 1e-9


def test_third_harmonic_as_largest_spur(tmp_path):
    raw = sample_raw(tmp_path / "sample.raw", tone(harmonics=[(2, -70), (3, -62)]))
    result, figures = run_script(raw)
    assert result.returncode == 0, result.stderr
    assert figures["spur_bin"] == 29
    assert figures["sfdr_db"] == pytest.approx(62, abs=0.05)


def test_nyquist_bin_is_not_doubled(tmp_path):
    nyquist = 0.4 * 10 ** (-64 / 20)
    raw = sample_raw(tmp_path / "sample.raw", tone(nyquist=nyquist))
    result, figures = run_script(raw)
    assert result.returncode == 0, result.stderr
    assert figures["spur_bin"] == 32
    assert figures["sfdr_db"] == pytest.approx(64, abs=0.05)


@pytest.mark.parametrize("amplitude, gain_db", [(0.4, 0.0), (0.2, -6.02), (0.8, 6.02)])
def test_gain_catches_a_factor_of_two(tmp_path, amplitude, gain_db):
    raw = sample_raw(tmp_path / "sample.raw", tone(amplitude, harmonics=[(2, -70)]))
    result, figures = run_script(raw)
    assert result.returncode == 0, result.stderr
    assert figures["gain_db"] == pytest.approx(gain_db, abs=0.02)


def test_ascii_file_gives_the_same_figures(tmp_path):
    values = tone(harmonics=[(2, -66), (3, -70)])
    _, binary = run_script(sample_raw(tmp_path / "binary.raw", values))
    _, ascii = run_script(sample_raw(tmp_path / "ascii.raw", values, binary=False))
    assert binary and ascii == binary


# sampling instant

def test_sample_is_read_one_ns_before_the_rising_edge(tmp_path):
    droop = -2e5
    values = np.arange(PERIODS + 1) * 1e-3 + 0.5
    raw = sample_raw(tmp_path / "sample.raw", values, track=lambda t: 0.1 + 0 * t, droop=droop)
    _, _, samples = sample_metrics.record(load_vectors(raw, ["time", "clk", "held", "enable"]))
    hold_length = wf.PERIOD - wf.HALF - 1e-9
    expected = values[FIRST_RECORDED:LAST_RECORDED + 1] + droop * hold_length
    assert samples == pytest.approx(expected, abs=1e-7)


def test_held_read_in_track_is_caught(tmp_path):
    # The track value carries no signal, so a read on the wrong side of either edge loses the tone.
    raw = sample_raw(tmp_path / "sample.raw", tone(harmonics=[(2, -70)]), track=lambda t: 0.6 + 0 * t)
    result, figures = run_script(raw)
    assert result.returncode == 0, result.stderr
    assert figures["gain_db"] == pytest.approx(0, abs=0.01)


def test_enable_rising_inside_a_track_phase_skips_that_phase(tmp_path):
    values = np.arange(PERIODS + 1) * 1e-3
    enable_at = wf.rising_edge(ENABLED_PERIOD + 1) + 20e-9
    raw = sample_raw(tmp_path / "sample.raw", values, enable_at=enable_at, periods=PERIODS + 1)
    _, _, samples = sample_metrics.record(load_vectors(raw, ["time", "clk", "held", "enable"]))
    assert samples[0] == pytest.approx(values[FIRST_RECORDED + 1])


# supply current and hold common mode

def test_current_and_bot_over_the_record_only(tmp_path):
    record_start = wf.rising_edge(FIRST_RECORDED)
    record_stop = wf.rising_edge(LAST_RECORDED + 1)

    def vdd2(t):
        inside = (t >= record_start) & (t <= record_stop)
        return np.where(inside, 30.0 + 20.0 * np.sin(2 * np.pi * t / wf.PERIOD), 500.0)

    def bot(t):
        level = np.full_like(t, -0.01)
        period = (t // wf.PERIOD).astype(int)
        phase = np.mod(t, wf.PERIOD)
        in_hold = phase > wf.HALF + wf.EDGE
        mid_track = (phase > 10e-9) & (phase < 40e-9)
        level[(period == FIRST_RECORDED + 5) & in_hold] = -0.03
        level[(period == FIRST_RECORDED + 7) & mid_track] = -0.2
        level[(period == FIRST_RECORDED - 2) & in_hold] = -0.5
        level[(period == LAST_RECORDED + 1) & in_hold] = -0.5
        return level

    raw = sample_raw(tmp_path / "sample.raw", tone(harmonics=[(2, -70)]), vdd2=vdd2, bot=bot)
    result, figures = run_script(raw)
    assert result.returncode == 0, result.stderr
    assert figures["vdd2_ua"] == pytest.approx(30.0, abs=0.1)
    assert figures["bot_min_v"] == pytest.approx(-0.03, abs=1e-6)


# bad input

def test_too_few_samples_fail(tmp_path):
    raw = sample_raw(tmp_path / "sample.raw", tone(), periods=PERIODS - 3)
    result, figures = run_script(raw)
    assert result.returncode != 0
    assert "hold phases" in result.stderr
    assert not figures


def test_enable_never_high_fails(tmp_path):
    raw = sample_raw(tmp_path / "sample.raw", tone(), enable_at=1.0)
    result, figures = run_script(raw)
    assert result.returncode != 0
    assert "enable" in result.stderr
    assert not figures


def test_missing_vector_fails(tmp_path):
    time = wf.time_axis(4)
    raw = wf.write_raw(tmp_path / "sample.raw", {"time": time, "clk": wf.clock(time)})
    result, figures = run_script(raw)
    assert result.returncode != 0
    assert "held" in result.stderr
    assert not figures


def test_raw_file_from_the_run_folder(tmp_path):
    sample_raw(tmp_path / "sample.raw", tone(harmonics=[(2, -66)]))
    result, figures = run_script(env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert figures["sfdr_db"] == pytest.approx(66, abs=1)
