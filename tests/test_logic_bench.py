import os
import subprocess
import sys
from pathlib import Path

import pytest

import logic_bench
from logic_bench import BenchError, figure, run_bench

CASES = Path(__file__).resolve().parent / "cases" / "logic"
SCRIPT = Path(logic_bench.__file__)


# figure lines
def test_count_among_diagnostics():
    output = "FAIL at 971.000 ns: VALID is high after sample 7\nlogic bench: 142 checks, 3 failed\n" \
             "failures = 3\nhalo_ctrl_tb.sv:211: $finish called at 7319000000 (1fs)\n"
    assert figure(output, "failures") == 3


def test_zero_count():
    assert figure("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("output, message", [
    ("", "no 'failures = N' line"),
    ("logic bench: 142 checks, 0 failed\n", "no 'failures = N' line"),
    ("failures = three\n", "not a count"),
    ("failures = -1\n", "not a count"),
    ("failures = 1.5\n", "not a count"),
    ("failures =\n", "not a count"),
    ("failures = 0\nfailures = 0\n", "2 'failures' lines"),
    ("failures = 0\nunknown_outputs = 0\n", "unexpected figure line"),
])
def test_missing_or_garbled_figure_fails(output, message):
    with pytest.raises(BenchError, match=message):
        figure(output, "failures")


# compile and run
def test_known_count_from_a_bench(tmp_path):
    assert run_bench("count_tb", [CASES / "count_tb.sv"], "failures", tmp_path) == 2
    assert "failures = 2" in (tmp_path / "count_tb.log").read_text()


@pytest.mark.parametrize("case, message", [
    ("syntax_error_tb", "iverilog failed"),
    ("fatal_tb", "vvp failed"),
    ("silent_tb", "no 'failures = N' line"),
])
def test_broken_bench_fails(tmp_path, case, message):
    with pytest.raises(BenchError, match=message):
        run_bench(case, [CASES / f"{case}.sv"], "failures", tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog failed"):
        run_bench("count_tb", [CASES / "absent_tb.sv"], "failures", tmp_path)


def test_missing_simulator_prints_no_figure(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "iverilog did not start" in result.stderr
    assert result.stdout == ""
