import math
import shutil
from pathlib import Path

import numpy as np
import pytest

import model_bench
import model_sweep
from measure import MeasurementError
from sample_metrics import amplitudes

CASES = Path(__file__).resolve().parent / "cases" / "model"
CLOCK = {"first_rise_ns": model_sweep.FIRST_RISE_NS, "period_ns": model_sweep.PERIOD_NS,
         "high_ns": model_sweep.PERIOD_NS / 2}
RECORDED = 16
TONE_BIN = 3
PAD_AMPLITUDE_V = 0.4
FREQUENCY_HZ = TONE_BIN / RECORDED * model_sweep.CLOCK_HZ
STOP_NS = model_sweep.FIRST_RECORDED_NS + RECORDED * model_sweep.PERIOD_NS + 1

# Known terms. The pedestal's x^2 gives each side a second harmonic. tau's x^2
# is even in x, so the track lag it adds is odd and gives a third harmonic that
# the pair keeps.
TAU_NS = [1.5, 0.0, 2.0]
PEDESTAL_MV = [1.0, 0.0, 5.0]
FIT = {"delay_ns": 0.2, "tau_ns": TAU_NS, "pedestal_mv": PEDESTAL_MV, "droop_mv_per_ns": [0.0, 0.0, 0.0]}

# The pair's second harmonic is left at the 1 fV print step and the rounding
# of the two sides, about 240 dB under the single-ended one.
CANCELLED_DB = 180.0


def harmonic(spectrum, order):
    index = (order * TONE_BIN) % RECORDED
    return spectrum[min(index, RECORDED - index)]


def spectrum(times, values):
    kept = values[times > model_sweep.FIRST_RECORDED_NS - 1][:RECORDED]
    assert len(kept) == RECORDED
    return amplitudes(kept)


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    tone = {"offset_v": model_sweep.MID_SCALE_V, "amplitude_v": PAD_AMPLITUDE_V, "frequency_hz": FREQUENCY_HZ}
    run_dir = tmp_path_factory.mktemp("pair")
    records = model_bench.run_diff_model(run_dir, FIT, CLOCK, STOP_NS, tone)
    records["single"] = model_bench.run_model(run_dir, FIT, CLOCK, STOP_NS, tone)
    return records


def test_each_side_is_the_single_ended_model(pair):
    times, single = pair["single"]
    for name in ("held", "held_p", "held_n"):
        assert np.array_equal(pair[name][0], times)
    assert pair["held_p"][1] == pytest.approx(single, abs=1e-9)
    assert pair["held"][1] == pytest.approx(pair["held_p"][1] - pair["held_n"][1], abs=1e-14)


def test_pair_cancels_the_second_order_and_keeps_the_third(pair):
    omega = 2 * math.pi * FREQUENCY_HZ
    sampled_v = PAD_AMPLITUDE_V / math.hypot(1, omega * TAU_NS[0] * 1e-9)
    single = spectrum(*pair["held_p"])
    differential = spectrum(*pair["held"])

    # single-ended: pedestal x^2 term, and tau x^2 times the slope to first order in omega tau
    assert single[TONE_BIN] == pytest.approx(sampled_v, rel=1e-3)
    assert harmonic(single, 2) == pytest.approx(1e-3 * PEDESTAL_MV[2] * sampled_v ** 2 / 2, rel=2e-3)
    assert harmonic(single, 3) == pytest.approx(TAU_NS[2] * 1e-9 * sampled_v ** 3 * omega / 4, rel=0.05)

    # differential: the even order gone, the odd order as large against the fundamental
    assert differential[TONE_BIN] == pytest.approx(2 * single[TONE_BIN], rel=1e-9)
    hd2_single_db = 20 * np.log10(harmonic(single, 2) / single[TONE_BIN])
    hd2_differential_db = 20 * np.log10(max(harmonic(differential, 2), 1e-300) / differential[TONE_BIN])
    assert hd2_differential_db < hd2_single_db - CANCELLED_DB
    hd3_single_db = 20 * np.log10(harmonic(single, 3) / single[TONE_BIN])
    hd3_differential_db = 20 * np.log10(harmonic(differential, 3) / differential[TONE_BIN])
    assert hd3_differential_db == pytest.approx(hd3_single_db, abs=0.01)
    print(f"HD2 {hd2_single_db:.2f} dBc single-ended, {hd2_differential_db:.2f} dBc differential; "
          f"HD3 {hd3_single_db:.2f} dBc, {hd3_differential_db:.2f} dBc")


def test_diff_model_output_garbled_fails():
    text = "held 19.05 0.1\nheld_p 19.05 0.7\nheld_n 19.05 0.6\n"
    assert list(model_bench.model_samples(text, "held_n")[1]) == [0.6]
    with pytest.raises(MeasurementError, match="no held_p values"):
        model_bench.model_samples("held 19.05 0.1\n", "held_p")
    with pytest.raises(MeasurementError):
        model_bench.model_samples("held_p 19.05\n", "held_p")


def short_sweep(monkeypatch):
    """The sweep cut to one tone of each kind on a 16-sample record, to keep the test short."""
    monkeypatch.setattr(model_sweep, "RECORDED", RECORDED)
    monkeypatch.setattr(model_sweep, "FREQUENCY_BINS", (TONE_BIN,))
    monkeypatch.setattr(model_sweep, "AMPLITUDE_BIN", TONE_BIN)
    monkeypatch.setattr(model_sweep, "AMPLITUDES_VPP", (0.4,))


def signoff_folder(tmp_path, log_text):
    log = tmp_path / "halo" / "spec" / "model" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(log_text)
    return log


def test_sweep_writes_both_tables_from_the_printed_fit(tmp_path, monkeypatch):
    short_sweep(monkeypatch)
    log = signoff_folder(tmp_path, (CASES / "command.log").read_text())
    single_csv, diff_csv = tmp_path / "model_sfdr.csv", tmp_path / "model_sfdr_diff.csv"
    assert model_sweep.main(["model_sweep.py", str(tmp_path / "halo"), "--out", str(single_csv),
                             "--diff-out", str(diff_csv)]) == 0

    tables = {}
    for path, header in ((single_csv, "sweep,fin_over_fs,fin_mhz,amplitude_vpp,sfdr_db"),
                         (diff_csv, "sweep,fin_over_fs,fin_mhz,pad_amplitude_vpp,sfdr_db")):
        lines = path.read_text().splitlines()
        assert lines[0] == f"# Generated by bench/model_sweep.py (make model-sweep) from the fit in {log} (tt); " \
                           "do not edit."
        rows = [line.split(",") for line in lines if not line.startswith("#")]
        assert rows[0] == header.split(",")
        assert [row[0] for row in rows[1:]] == ["frequency", "amplitude"]
        tables[path] = {row[0]: (float(row[3]), float(row[4])) for row in rows[1:]}

    # The fit's pedestal and tau have x terms, so the single-ended spur is
    # even order and the pair gains over 10 dB.
    assert tables[diff_csv]["frequency"][0] == model_sweep.FULL_SCALE_VPP
    for sweep_name in ("frequency", "amplitude"):
        assert tables[diff_csv][sweep_name][1] > tables[single_csv][sweep_name][1] + 10


def test_sweep_without_the_fit_writes_nothing(tmp_path, monkeypatch):
    short_sweep(monkeypatch)
    text = (CASES / "command.log").read_text()
    signoff_folder(tmp_path, "\n".join(line for line in text.splitlines() if not line.startswith("tau_ns_2")))
    single_csv, diff_csv = tmp_path / "model_sfdr.csv", tmp_path / "model_sfdr_diff.csv"
    assert model_sweep.main(["model_sweep.py", str(tmp_path / "halo"), "--out", str(single_csv),
                             "--diff-out", str(diff_csv)]) == 1
    assert not single_csv.exists() and not diff_csv.exists()


def test_fit_case_reads_back(tmp_path):
    log = tmp_path / "command.log"
    shutil.copy(CASES / "command.log", log)
    fit = model_sweep.read_fit(log)
    assert fit["tau_ns"] == [1.679, 0.0186, 0.0113]
    assert fit["pedestal_mv"] == [1.95, -0.054, 0.0003]
    assert fit["delay_ns"] == 0.179
