"""Parameters of the real-number model from the track-and-hold and protection benches."""

import sys

import numpy as np

from rawfile import RawFileError
from measure import Clock, MeasurementError, crossings, load_vectors, print_figures, raw_path

MID_SCALE_V = 0.6
LEVEL_PERIODS = range(2, 7)
RAMP_PERIODS = (7, 8)
PEDESTAL_AFTER_S = 3e-9
MEASURE_LEAD_S = 1e-9
STEP_SETTLE_S = 12e-9
CLAMP_CURRENTS_A = (1e-3, 0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5)
TRIGGER_CURRENT_A = 0.01
DETECTOR_EDGE_END_S = 0.3e-9
DETECTOR_WAIT_S = 2e-9


def quadratic_fit(levels, values):
    """Coefficients c0, c1, c2 of c0 + c1 x + c2 x^2 with x = level - mid-scale."""
    levels = np.asarray(levels, dtype=float)
    if len(levels) < 3 or len(np.unique(levels)) < 3:
        raise MeasurementError("a quadratic needs three distinct levels")
    c2, c1, c0 = np.polyfit(levels - MID_SCALE_V, values, 2)
    return [float(c0), float(c1), float(c2)]


def quadratic(coefficients, level):
    x = level - MID_SCALE_V
    return coefficients[0] + coefficients[1] * x + coefficients[2] * x * x


def at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError(f"{instant:.4g} s lies outside the record")
    return float(np.interp(instant, time, values))


def step_lag(time, source, held, start, stop):
    """Elmore lag of held behind source over a step between start and stop, in seconds."""
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    if len(t) < 10:
        raise MeasurementError("too few points across the step")
    source_step = source[inside][-1] - source[inside][0]
    held_step = held[inside][-1] - held[inside][0]
    if abs(source_step) < 1e-3 or abs(held_step) < 0.5 * abs(source_step):
        raise MeasurementError("the held value does not follow the source step")
    source_share = (source[inside] - source[inside][0]) / source_step
    held_share = (held[inside] - held[inside][0]) / held_step
    lag = source_share - held_share
    return float(np.sum(0.5 * (lag[1:] + lag[:-1]) * np.diff(t)))


def source_step_time(time, source, start, stop):
    """Time of the largest rise of the source between start and stop."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if len(inside) < 2:
        raise MeasurementError("no source samples around the step")
    rise = np.diff(source[inside])
    return float(time[inside[int(np.argmax(rise))]])


def track_hold(vectors):
    """Fitted track, sampling and hold parameters from the track-and-hold record."""
    time = vectors["time"]
    held = vectors["held"]
    source = vectors["source"]
    clock = Clock(time, vectors["clk"])
    last_period = max(RAMP_PERIODS)
    if len(clock.falling) <= last_period or len(clock.rising) <= last_period + 1:
        raise MeasurementError("the record ends before the last ramp period")

    early_falls = crossings(time, vectors["phi1e"], clock.threshold, rising=False)
    switch_falls = crossings(time, vectors["phi1"], clock.threshold, rising=False)

    levels, taus, held_levels, hold_starts, droops, phase_delays, switch_delays = [], [], [], [], [], [], []
    for period in LEVEL_PERIODS:
        rise, fall, next_rise = clock.rising[period], clock.falling[period], clock.rising[period + 1]
        step = source_step_time(time, source, rise + 5e-9, fall - STEP_SETTLE_S)
        taus.append(step_lag(time, source, held, step - 0.1e-9, fall - MEASURE_LEAD_S))
        levels.append(0.5 * (at(time, source, step - 0.1e-9) + at(time, source, fall)))

        source_held = at(time, source, fall)
        start = at(time, held, fall + PEDESTAL_AFTER_S)
        end = at(time, held, next_rise - MEASURE_LEAD_S)
        held_levels.append(source_held)
        hold_starts.append(start - source_held)
        droops.append((end - start) / (next_rise - MEASURE_LEAD_S - fall - PEDESTAL_AFTER_S))

        phase_delays.append(next_edge(early_falls, fall, "PHI1E") - fall)
        switch_delays.append(next_edge(switch_falls, fall, "PHI1") - fall)

    tau_ns = quadratic_fit(levels, np.array(taus) * 1e9)
    droop_mv_per_ns = quadratic_fit(held_levels, np.array(droops) * 1e3 * 1e-9)

    # The sampling instant and the pedestal depend on each other through the
    # droop before the pedestal is read, so two passes settle both.
    delay_s = float(np.mean(phase_delays))
    for _ in range(2):
        pedestals = [offset - quadratic(droop_mv_per_ns, level) * 1e-3 * (PEDESTAL_AFTER_S - delay_s) * 1e9
                     for level, offset in zip(held_levels, hold_starts)]
        pedestal_mv = quadratic_fit(held_levels, np.array(pedestals) * 1e3)
        ramp_delays = [ramp_delay(time, source, held, clock.falling[period], clock.rising[period + 1],
                                  tau_ns, pedestal_mv, droop_mv_per_ns, delay_s)
                       for period in RAMP_PERIODS]
        delay_s = float(np.mean(ramp_delays))

    return {
        "delay_ns": delay_s * 1e9,
        "delay_rising_ns": ramp_delays[0] * 1e9,
        "delay_falling_ns": ramp_delays[1] * 1e9,
        "phase_delay_ns": float(np.mean(phase_delays)) * 1e9,
        "sample_lead_ns": (float(np.mean(switch_delays)) - delay_s) * 1e9,
        "tau_ns": tau_ns,
        "pedestal_mv": pedestal_mv,
        "droop_mv_per_ns": droop_mv_per_ns,
        "tau_residual_ns": float(np.max(np.abs(np.array(taus) * 1e9 - quadratic(tau_ns, np.array(levels))))),
        "pedestal_residual_mv": float(np.max(np.abs(np.array(pedestals) * 1e3
                                                    - quadratic(pedestal_mv, np.array(held_levels))))),
    }


def next_edge(edges, after, name):
    later = edges[edges > after]
    if len(later) == 0:
        raise MeasurementError(f"{name} does not fall after the clock edge at {after:.4g} s")
    return float(later[0])


def ramp_delay(time, source, held, fall, next_rise, tau_ns, pedestal_mv, droop_mv_per_ns, delay_s):
    """Sampling instant after the clock's fall, from a ramp through it.

    On a ramp the track filter lags the source by tau, so the sample taken at
    fall + delay is the source's value at fall + delay - tau.
    """
    read = fall + PEDESTAL_AFTER_S
    if next_rise - MEASURE_LEAD_S <= read:
        raise MeasurementError("hold phase too short")
    held_start = at(time, held, read)
    sampled = held_start
    for _ in range(3):
        sampled = held_start - 1e-3 * (quadratic(pedestal_mv, sampled)
                                      + quadratic(droop_mv_per_ns, sampled) * (PEDESTAL_AFTER_S - delay_s) * 1e9)

    window = (time > fall - 10e-9) & (time < fall + 1e-9)
    slope = np.polyfit(time[window], source[window], 1)[0]
    if abs(slope) < 1e6:
        raise MeasurementError(f"the source does not ramp through the edge at {fall:.4g} s")
    source_instant = fall + (sampled - at(time, source, fall)) / slope
    return source_instant + quadratic(tau_ns, sampled) * 1e-9 - fall


def clamp_iv(vectors, suffix=""):
    """Pad voltage of the fired clamp at the model's table currents, and the trigger level.

    The suffix names the clamp in the parameters: "" gives clamp_v and
    trigger_v, "_dd" the pad-to-VDD2 clamp's clamp_dd_v and trigger_dd_v.
    """
    current = vectors["current"]
    voltage = vectors["clamp_v"]
    if np.any(np.diff(current) <= 0):
        raise MeasurementError("the clamp sweep is not in rising current")
    if current[0] > CLAMP_CURRENTS_A[0] or current[-1] < CLAMP_CURRENTS_A[-1]:
        raise MeasurementError("the clamp sweep does not cover the table's currents")
    table = [float(np.interp(point, current, voltage)) for point in CLAMP_CURRENTS_A]
    if np.any(np.diff(table) <= 0):
        raise MeasurementError("the clamp's pad voltage does not rise with current")
    return {f"clamp{suffix}_v": table,
            f"trigger{suffix}_v": float(np.interp(TRIGGER_CURRENT_A, current, voltage))}


def detector(vectors):
    """Time constant of VDD2_E charging from a pad step while VDD2 floats."""
    time = vectors["time"]
    instant = DETECTOR_EDGE_END_S + DETECTOR_WAIT_S
    pad = at(time, vectors["pad_v"], instant)
    detect = at(time, vectors["vdd2_e"], instant)
    if not 0 < detect < pad:
        raise MeasurementError(f"VDD2_E at {detect:.4g} V against a pad at {pad:.4g} V")
    return {"detector_tau_ns": DETECTOR_WAIT_S / np.log(pad / (pad - detect)) * 1e9}


def plusargs(parameters):
    """The fit as the model's plusargs, one name=value a parameter or coefficient."""
    arguments = []
    for name, value in parameters.items():
        if isinstance(value, list):
            arguments += [f"+{name}_{index}={item:.9g}" for index, item in enumerate(value)]
        else:
            arguments.append(f"+{name}={value:.9g}")
    return arguments


def flat(parameters):
    figures = {}
    for name, value in parameters.items():
        if isinstance(value, list):
            figures.update({f"{name}_{index}": item for index, item in enumerate(value)})
        else:
            figures[name] = value
    return figures


def load_track_hold(path):
    return load_vectors(path, ["time", "clk", "phi1e", "phi1", "held", "source"])


def load_clamp_iv(path):
    vectors = load_vectors(path, ["i-sweep", "clamp_v"])
    return {"current": vectors["i-sweep"], "clamp_v": vectors["clamp_v"]}


def load_detector(path):
    return load_vectors(path, ["time", "pad_v", "vdd2_e"])


def main(argv):
    """Print the track-and-hold fit of the run folder's record, for the bench's own rows."""
    script = "model_fit.py"
    try:
        figures = flat(track_hold(load_track_hold(raw_path("track_hold.raw", argv))))
    except (MeasurementError, RawFileError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
