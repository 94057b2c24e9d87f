import math
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
import pytest

import model_bench
import model_fit
import model_sweep
import waveforms as wf
from measure import MeasurementError

BENCH = Path(__file__).resolve().parent.parent / "bench"

# the track-and-hold deck's source, as its PWL breakpoints
SOURCE_POINTS = [
    (0, 0.19), (235e-9, 0.19), (235.1e-9, 0.21),
    (322e-9, 0.21), (323e-9, 0.39), (335e-9, 0.39), (335.1e-9, 0.41),
    (422e-9, 0.41), (423e-9, 0.59), (435e-9, 0.59), (435.1e-9, 0.61),
    (522e-9, 0.61), (523e-9, 0.79), (535e-9, 0.79), (535.1e-9, 0.81),
    (622e-9, 0.81), (623e-9, 0.99), (635e-9, 0.99), (635.1e-9, 1.01),
    (725e-9, 1.01), (725.1e-9, 0.3), (775.05e-9, 0.85),
    (825e-9, 0.85), (875.05e-9, 0.3),
]
STOP = 0.921e-6
DELAY = 0.2e-9
SWITCH_DELAY = 0.5e-9
TAU = [1.6, 0.05, 0.02]
PEDESTAL_MV = [2.0, -0.3, 0.1]
DROOP_MV_PER_NS = [-0.01, 0.002, 0.0]


def track_hold_record(stop=STOP, tau=TAU, pedestal_mv=PEDESTAL_MV, droop=DROOP_MV_PER_NS):
    """A cell that follows the source through one pole and samples DELAY after each fall."""
    step = 5e-12
    time = np.arange(0, stop, step)
    points = np.array(SOURCE_POINTS)
    source = np.interp(time, points[:, 0], points[:, 1])
    held = np.empty_like(time)
    value, tracking, sampled, sampled_at = SOURCE_POINTS[0][1], False, SOURCE_POINTS[0][1], 0.0
    for index, now in enumerate(time):
        phase = now % wf.PERIOD
        if wf.EDGE / 2 <= phase < wf.HALF + wf.EDGE / 2 + DELAY:
            if not tracking:
                value = held[index - 1] if index else value
            tracking = True
            time_constant = model_fit.quadratic(tau, value) * 1e-9
            value += (source[index] - value) * (1 - math.exp(-step / time_constant))
            held[index] = value
        else:
            if tracking:
                sampled, sampled_at = value, now
            tracking = False
            held[index] = (sampled + 1e-3 * model_fit.quadratic(pedestal_mv, sampled)
                           + 1e-3 * model_fit.quadratic(droop, sampled) * (now - sampled_at) * 1e9)
    clock = wf.clock(time)
    phi1e = wf.VDD - np.clip((np.mod(time - 0.15e-9, wf.PERIOD) - wf.HALF) / wf.EDGE, 0, 1) * wf.VDD
    phi1 = wf.VDD - np.clip((np.mod(time - SWITCH_DELAY, wf.PERIOD) - wf.HALF) / wf.EDGE, 0, 1) * wf.VDD
    return {"time": time, "clk": clock, "phi1e": phi1e, "phi1": phi1, "held": held, "source": source}


@pytest.fixture(scope="module")
def record():
    return track_hold_record()


def test_track_hold_known_answer(record):
    fit = model_fit.track_hold(record)
    assert fit["delay_ns"] == pytest.approx(DELAY * 1e9, abs=0.01)
    assert fit["sample_lead_ns"] == pytest.approx((SWITCH_DELAY - DELAY) * 1e9, abs=0.01)
    assert fit["tau_ns"][0] == pytest.approx(TAU[0], rel=0.01)
    assert fit["tau_ns"][1] == pytest.approx(TAU[1], abs=0.01)
    assert fit["pedestal_mv"][0] == pytest.approx(PEDESTAL_MV[0], abs=0.02)
    assert fit["pedestal_mv"][1] == pytest.approx(PEDESTAL_MV[1], abs=0.02)
    assert fit["droop_mv_per_ns"][0] == pytest.approx(DROOP_MV_PER_NS[0], rel=0.05)


def test_late_sample_moves_the_delay_not_the_pedestal(record):
    late = dict(record)
    late["held"] = np.interp(record["time"] - 0.3e-9, record["time"], record["held"])
    fit = model_fit.track_hold(late)
    assert fit["delay_ns"] == pytest.approx((DELAY + 0.3e-9) * 1e9, abs=0.02)


def test_truncated_record_fails(record):
    short = {name: values[record["time"] < 0.8e-6] for name, values in record.items()}
    with pytest.raises(MeasurementError):
        model_fit.track_hold(short)


def test_held_that_ignores_the_source_fails(record):
    dead = dict(record)
    dead["held"] = np.full_like(record["held"], 0.5)
    with pytest.raises(MeasurementError):
        model_fit.track_hold(dead)


def test_quadratic_fit_known_answer():
    levels = np.array([0.2, 0.4, 0.6, 0.8, 1.0])
    values = 1.0 + 2.0 * (levels - 0.6) - 3.0 * (levels - 0.6) ** 2
    assert model_fit.quadratic_fit(levels, values) == pytest.approx([1.0, 2.0, -3.0])
    with pytest.raises(MeasurementError):
        model_fit.quadratic_fit([0.2, 0.2, 0.4], [1, 2, 3])


def test_clamp_iv_table():
    current = np.linspace(0, 0.5, 501)
    fit = model_fit.clamp_iv({"current": current, "clamp_v": 0.5 + 4.0 * current})
    assert fit["clamp_v"][5] == pytest.approx(0.5 + 4.0 * 0.3)
    assert fit["trigger_v"] == pytest.approx(0.54)
    with pytest.raises(MeasurementError):
        model_fit.clamp_iv({"current": current[:300], "clamp_v": 0.5 + 4.0 * current[:300]})
    with pytest.raises(MeasurementError):
        model_fit.clamp_iv({"current": current, "clamp_v": 2.0 - 4.0 * current})


def test_detector_time_constant():
    time = np.linspace(0, 2.5e-9, 2501)
    pad = np.full_like(time, 2.0)
    detect = 2.0 * (1 - np.exp(-np.clip(time - 0.3e-9, 0, None) / 9e-9))
    assert model_fit.detector({"time": time, "pad_v": pad, "vdd2_e": detect})["detector_tau_ns"] \
        == pytest.approx(9.0, rel=1e-3)
    with pytest.raises(MeasurementError):
        model_fit.detector({"time": time, "pad_v": pad, "vdd2_e": pad})


def test_plusargs_spell_each_coefficient():
    assert model_fit.plusargs({"delay_ns": 0.25, "tau_ns": [1.5, 0.1, 0.0]}) == [
        "+delay_ns=0.25", "+tau_ns_0=1.5", "+tau_ns_1=0.1", "+tau_ns_2=0"]


def test_missing_raw_fails(tmp_path):
    result = subprocess.run([sys.executable, str(BENCH / "model_fit.py"), str(tmp_path / "none.raw")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""


def test_held_error_picks_the_largest_in_both_orders():
    times = np.array([19.05, 119.05, 219.05])
    instants = times.copy()
    transistor = np.array([0.5, 0.6, 0.7])
    error, _ = model_bench.held_error(times, np.array([0.503, 0.6, 0.699]), instants, transistor)
    assert error == pytest.approx(3e-3)
    error, _ = model_bench.held_error(times, np.array([0.501, 0.6, 0.696]), instants, transistor)
    assert error == pytest.approx(4e-3)
    with pytest.raises(MeasurementError):
        model_bench.held_error(times, transistor, instants + 0.5, transistor)


def test_model_output_garbled_fails():
    times, values = model_bench.model_samples("held 19.05 0.5\nheld 119.05 0.6\n")
    assert list(values) == [0.5, 0.6]
    with pytest.raises(MeasurementError):
        model_bench.model_samples("VCD info\n")
    with pytest.raises(MeasurementError):
        model_bench.model_samples("held 19.05 nan0x\n")


def test_model_follows_one_pole_on_a_sine(tmp_path):
    """The model's held sine against the one pole's steady-state answer."""
    tau_ns, delay_ns, frequency = 1.5, 0.2, 4.375e6
    fit = {"tau_ns": [tau_ns, 0.0, 0.0], "delay_ns": delay_ns, "pedestal_mv": [1.0, 0.0, 0.0],
           "droop_mv_per_ns": [0.0, 0.0, 0.0]}
    clock = {"first_rise_ns": 20.05, "period_ns": 100.0, "high_ns": 50.0}
    tone = {"offset_v": 0.6, "amplitude_v": 0.4, "frequency_hz": frequency}
    times, values = model_bench.run_model(tmp_path, fit, clock, 1500.0, tone)
    omega_tau = 2 * math.pi * frequency * tau_ns * 1e-9
    for instant, value in zip(times, values):
        if instant < 800:
            continue
        sampled_at = (instant + 1.0 - 50.0 + delay_ns) * 1e-9
        expected = 0.6 + 0.4 / math.hypot(1, omega_tau) * math.sin(
            2 * math.pi * frequency * sampled_at - math.atan(omega_tau)) + 1e-3
        assert value == pytest.approx(expected, abs=5e-5)


def test_sweep_reads_the_printed_fit(tmp_path):
    log = tmp_path / "command.log"
    names = model_sweep.FIT_NAMES
    log.write_text("ngspice banner\n" + "".join(f"{name} = {index + 1}\n" for index, name in enumerate(names)))
    fit = model_sweep.read_fit(log)
    assert fit["delay_ns"] == 2
    assert fit["tau_ns"] == [3, 4, 5]
    log.write_text("delay_ns = 0.2\n")
    with pytest.raises(MeasurementError):
        model_sweep.read_fit(log)
    with pytest.raises(MeasurementError):
        model_sweep.read_fit(tmp_path / "none.log")


CLAMP_V = [0.5, 0.6, 0.8, 1.0, 1.3, 1.6, 1.9, 2.2]
CLAMP_DD_V = [0.55, 0.7, 0.9, 1.15, 1.5, 1.85, 2.2, 2.5]
TRIGGER_V = 0.7
TRIGGER_DD_V = 0.75
DETECTOR_TAU_NS = 9.0
# instants of the protection bench's readings, in ns into the 0.3 A pulse
PULSE_NS = {"early": 0.2, "late": 2.0, "long": 10.0}
# The pad takes its floor from the detector node of the 10 ps step before the
# printed one, which is less than 1 mV behind.
FLOOR_LAG_V = 2e-3


class Reading(NamedTuple):
    pad: float
    vdd2_e: float
    vdd2_e_dd: float
    clamp_on: int


def protection_readings(tmp_path):
    """Pad, VDD2_E, VDD2_E_dd and clamp_on of the protection bench, by case and instant."""
    root = BENCH.parent
    image = tmp_path / "protection.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(root / "model" / "halo_model.sv"),
                    str(root / "tests" / "cases" / "model" / "protection_tb.sv")], check=True)
    arguments = [f"+clamp_v_{index}={value}" for index, value in enumerate(CLAMP_V)]
    arguments += [f"+clamp_dd_v_{index}={value}" for index, value in enumerate(CLAMP_DD_V)]
    output = subprocess.run(["vvp", "-n", str(image), "+vdd2_v=1.2", f"+trigger_v={TRIGGER_V}",
                             f"+trigger_dd_v={TRIGGER_DD_V}", f"+detector_tau_ns={DETECTOR_TAU_NS}", *arguments],
                            capture_output=True, text=True, check=True).stdout
    readings = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 6 and words[1] in ("idle", *PULSE_NS):
            readings[(words[0], words[1])] = Reading(*(float(word) for word in words[2:5]), int(words[5]))
    return readings


def timer_tau_ns(pad_v, early_v, late_v):
    """Time constant of a node relaxing toward a steady pad between the early and late readings."""
    return (PULSE_NS["late"] - PULSE_NS["early"]) / math.log((pad_v - early_v) / (pad_v - late_v))


def test_model_clamp_in_each_vdd2_state(tmp_path):
    """Under 0.3 A the pad sits on the clamp's I-V, or a trigger level above a powered VDD2."""
    readings = protection_readings(tmp_path)
    assert readings[("powered", "idle")] == (0.6, 1.2, 1.2, 0)
    assert readings[("powered", "early")].pad == pytest.approx(1.9)
    assert readings[("floating", "early")].pad == pytest.approx(1.6)
    assert readings[("floating", "early")].clamp_on == 1
    assert readings[("floating", "late")].vdd2_e > readings[("floating", "early")].vdd2_e


def test_model_clamp_to_each_return_rail(tmp_path):
    """Under 0.3 A to VSS2 the pad sits on clamp_v's table, to VDD2 on clamp_dd_v's above VDD2."""
    readings = protection_readings(tmp_path)
    for instant in ("early", "late"):
        assert readings[("down_to_vss2", instant)].pad == pytest.approx(CLAMP_V[5])
        assert readings[("down_to_vdd2", instant)].pad == pytest.approx(CLAMP_DD_V[5])
        assert readings[("down_to_vdd2", instant)].clamp_on == 1
    assert readings[("powered_to_vdd2", "early")].pad == pytest.approx(1.2 + CLAMP_DD_V[5])
    # a powered VDD2 holds both detector nodes, a VDD2 held down lets both relax toward the pad
    for instant in ("idle", *PULSE_NS):
        assert readings[("powered_to_vdd2", instant)][1:3] == (1.2, 1.2)
    for case in ("down_to_vss2", "down_to_vdd2"):
        assert readings[(case, "late")].vdd2_e > readings[(case, "early")].vdd2_e
        assert readings[(case, "late")].vdd2_e_dd > readings[(case, "early")].vdd2_e_dd


def test_model_clamp_to_vss2_times_against_vss2(tmp_path):
    """Stress to VSS2, VDD2 floating: VDD2 and VDD2_E_dd follow the pad, VDD2_E times the pad-to-VSS2 clamp."""
    readings = protection_readings(tmp_path)
    idle = readings[("floating", "idle")]
    assert idle.pad == pytest.approx(0.6) and idle.vdd2_e_dd == pytest.approx(0.6) and idle.clamp_on == 0
    for instant in PULSE_NS:
        reading = readings[("floating", instant)]
        assert reading.clamp_on == 1
        assert reading.vdd2_e_dd == pytest.approx(reading.pad)
        assert reading.pad == pytest.approx(max(CLAMP_V[5], reading.vdd2_e + TRIGGER_V), abs=FLOOR_LAG_V)
    early, late, long = (readings[("floating", instant)] for instant in PULSE_NS)
    assert early.pad == pytest.approx(CLAMP_V[5]) and late.pad == pytest.approx(CLAMP_V[5])
    assert early.vdd2_e < late.vdd2_e < long.vdd2_e
    assert timer_tau_ns(CLAMP_V[5], early.vdd2_e, late.vdd2_e) == pytest.approx(DETECTOR_TAU_NS, rel=1e-2)
    # by 10 ns the floor has lifted the pad off the I-V
    assert long.pad > CLAMP_V[5] + 0.2


def test_model_clamp_to_vdd2_times_against_vdd2(tmp_path):
    """Stress to VDD2, VDD2 floating: VDD2_E_dd charges from 0 V with the same time constant as VDD2_E."""
    readings = protection_readings(tmp_path)
    idle = readings[("floating_to_vdd2", "idle")]
    assert idle.vdd2_e_dd == pytest.approx(idle.pad) and idle.clamp_on == 0
    for instant in PULSE_NS:
        reading = readings[("floating_to_vdd2", instant)]
        assert reading.clamp_on == 1
        assert reading.pad == pytest.approx(max(CLAMP_DD_V[5], reading.vdd2_e_dd + TRIGGER_DD_V), abs=FLOOR_LAG_V)
    early, late, long = (readings[("floating_to_vdd2", instant)] for instant in PULSE_NS)
    assert early.pad == pytest.approx(CLAMP_DD_V[5]) and late.pad == pytest.approx(CLAMP_DD_V[5])
    assert early.vdd2_e_dd == pytest.approx(CLAMP_DD_V[5] * (1 - math.exp(-PULSE_NS["early"] / DETECTOR_TAU_NS)),
                                            abs=5e-3)
    assert early.vdd2_e_dd < late.vdd2_e_dd < long.vdd2_e_dd
    tau_ns = timer_tau_ns(CLAMP_DD_V[5], early.vdd2_e_dd, late.vdd2_e_dd)
    assert tau_ns == pytest.approx(DETECTOR_TAU_NS, rel=1e-2)
    to_vss2 = [readings[("floating", instant)].vdd2_e for instant in ("early", "late")]
    assert tau_ns == pytest.approx(timer_tau_ns(CLAMP_V[5], *to_vss2), rel=1e-2)
    assert long.pad > CLAMP_DD_V[5] + 0.1


def test_clamp_dd_iv_table():
    current = np.linspace(0, 0.5, 501)
    fit = model_fit.clamp_iv({"current": current, "clamp_v": 0.6 + 3.0 * current}, suffix="_dd")
    assert set(fit) == {"clamp_dd_v", "trigger_dd_v"}
    assert fit["clamp_dd_v"][5] == pytest.approx(0.6 + 3.0 * 0.3)
    assert fit["trigger_dd_v"] == pytest.approx(0.63)
    assert model_fit.plusargs(fit)[:2] == ["+clamp_dd_v_0=0.603", "+clamp_dd_v_1=0.63"]
