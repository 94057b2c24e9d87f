import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import waveforms as wf

BENCH = Path(__file__).resolve().parent.parent / "bench"

BLOCK = """* two-device block
.subckt pair IN OUT VDD VSS
XMn mid IN VSS VSS sg13_lv_nmos w=1u l=0.13u  $ first device
XMp OUT mid
+ VDD VDD sg13_lv_pmos w=2u l=0.13u
XCload OUT VSS cap_cmim w=2u l=2u
.ends pair
"""

DECK = """Stress of a two-device block
.include pair.spice
Vvdd vdd 0 1.2
Xdut in out vdd 0 pair
.end
"""


def write_case(folder, gate_peak, mid_peak, out_peak, block=BLOCK, deck=DECK, drop=None):
    """Mn's gate (in), its drain (mid) and Mp's drain (out) swing to the given peaks together."""
    (folder / "pair.spice").write_text(block)
    (folder / "deck.spice").write_text(deck)
    time = np.linspace(0, 10e-9, 1001)
    bump = np.exp(-((time - 5e-9) / 1e-9) ** 2)
    vectors = {
        "time": time,
        "vdd": np.full_like(time, 1.2),
        "in": gate_peak * bump,
        "xdut.mid": mid_peak * bump,
        "out": out_peak * bump,
    }
    if drop:
        del vectors[drop]
    return wf.write_raw(folder / "stress.raw", vectors)


def run_script(folder, raw=None, supply="vdd"):
    raw = raw or folder / "stress.raw"
    return subprocess.run([sys.executable, str(BENCH / "device_stress.py"), str(folder / "deck.spice"), supply, str(raw)],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_known_gate_voltages(tmp_path):
    # Mn: Vgs 1.5 V, Vgd 1.2 V. Mp (gate mid, source vdd): Vgs 1.2 V where mid is 0, Vgd 0.2 V.
    write_case(tmp_path, gate_peak=1.5, mid_peak=0.3, out_peak=0.1)
    found = figures(run_script(tmp_path))
    assert found["device_stress_v"] == pytest.approx(1.5, abs=1e-3)
    assert found["xdut_stress_v"] == pytest.approx(1.5, abs=1e-3)
    assert found["xdut_stress_ratio"] == pytest.approx(1.25, abs=1e-3)


# The first case has its worst on Mn, the first device; the second on Mp's gate-drain.
@pytest.mark.parametrize("gate_peak, mid_peak, out_peak, expected", [(2.0, 0.1, 0.0, 2.0), (1.0, 0.5, -2.0, 2.5)])
def test_the_larger_device_wins_in_either_order(tmp_path, gate_peak, mid_peak, out_peak, expected):
    write_case(tmp_path, gate_peak, mid_peak, out_peak)
    found = figures(run_script(tmp_path))
    assert found["device_stress_v"] == pytest.approx(expected, abs=2e-3)
    assert found["xdut_stress_ratio"] == pytest.approx(expected / 1.2, abs=2e-3)


def test_missing_node_fails(tmp_path):
    write_case(tmp_path, 1.2, 0.3, 0.1, drop="xdut.mid")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_truncated_raw_file_fails(tmp_path):
    raw = write_case(tmp_path, 1.2, 0.3, 0.1)
    raw.write_bytes(raw.read_bytes()[:-200])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_missing_raw_file_fails(tmp_path):
    write_case(tmp_path, 1.2, 0.3, 0.1)
    assert run_script(tmp_path, raw=tmp_path / "none.raw").returncode != 0


def test_unknown_subcircuit_fails(tmp_path):
    write_case(tmp_path, 1.2, 0.3, 0.1, deck=DECK.replace("0 pair", "0 pairs"))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "unknown subcircuit" in result.stderr


def test_missing_include_fails(tmp_path):
    write_case(tmp_path, 1.2, 0.3, 0.1)
    (tmp_path / "pair.spice").unlink()
    assert run_script(tmp_path).returncode != 0


def test_supply_without_positive_mean_fails(tmp_path):
    write_case(tmp_path, 1.2, 0.3, -0.1)
    result = run_script(tmp_path, supply="out")
    assert result.returncode != 0
    assert " = " not in result.stdout
