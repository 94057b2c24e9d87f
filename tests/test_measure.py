import numpy as np
import pytest

from measure import MeasurementError, peak, time_average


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
