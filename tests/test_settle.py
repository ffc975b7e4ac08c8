import numpy as np
import pytest

from meas.settle import (current_change, falling_edge, gate_tolerance, rising_edge, settle_time,
                         value_at, worst_settle)
from meas.table import MeasError


def exponential(tau, start=0.0, final=1.0, initial=0.0, stop=10e-3):
    time = np.linspace(0, stop, 20001)
    value = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, value


def test_exponential_settles_at_log_of_error():
    time, value = exponential(100e-6)
    # within 5% of a unit step after tau*ln(20)
    assert settle_time(time, value, 1.0, 0.05) == pytest.approx(100e-6 * np.log(20), rel=1e-3)


def test_start_is_subtracted():
    time, value = exponential(100e-6, start=1e-3)
    assert settle_time(time, value, 1.0, 0.05, start=1e-3) == pytest.approx(100e-6 * np.log(20), rel=1e-3)


def test_falling_exponential():
    time, value = exponential(200e-6, final=0.2, initial=0.7)
    assert settle_time(time, value, 0.2, 0.005) == pytest.approx(200e-6 * np.log(100), rel=1e-3)


def test_unsettled_is_reported():
    time, value = exponential(5e-3, stop=1e-3)
    assert settle_time(time, value, 1.0, 0.01) is None


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_worst_is_the_slowest_in_either_order(order):
    time, fast = exponential(50e-6)
    _, slow = exponential(300e-6)
    waves = {"fast": fast, "slow": slow}
    signals = {name: waves[name] for name in order}
    seconds, name = worst_settle(time, signals, {"fast": 1.0, "slow": 1.0}, {"fast": 0.05, "slow": 0.05})
    assert name == "slow"
    assert seconds == pytest.approx(300e-6 * np.log(20), rel=1e-3)


def test_gate_band_matches_five_percent_current():
    band = gate_tolerance(27.0)
    # 1.4 * 25.9 mV * ln(1.05)
    assert band == pytest.approx(1.77e-3, rel=1e-2)
    assert np.exp(band / (1.4 * 0.025865)) == pytest.approx(1.05, rel=1e-4)


def test_rising_edge_and_bad_inputs():
    time = np.linspace(0, 1e-3, 1001)
    en = np.where(time >= 0.25e-3, 1.2, 0.0)
    assert rising_edge(time, en, 0.6) == pytest.approx(0.25e-3, abs=1e-6)
    with pytest.raises(MeasError):
        rising_edge(time, np.zeros_like(time), 0.6)
    with pytest.raises(MeasError):
        settle_time(time[::-1], en, 1.2, 0.01)
    with pytest.raises(MeasError):
        worst_settle(time, {"a": en}, {}, {"a": 0.1})


def test_falling_edge_first_and_last():
    time = np.linspace(0, 1e-3, 1001)
    pulse = np.where((time >= 0.2e-3) & (time < 0.3e-3), 0.0, 1.2)
    pulse = np.where(time >= 0.7e-3, 0.0, pulse)
    assert falling_edge(time, pulse, 0.6) == pytest.approx(0.7e-3, abs=1e-6)
    assert falling_edge(time, pulse, 0.6, last=False) == pytest.approx(0.2e-3, abs=1e-6)
    with pytest.raises(MeasError):
        falling_edge(time, np.full_like(time, 1.2), 0.6)


def test_rising_edge_after_a_time():
    time = np.linspace(0, 1e-3, 1001)
    pulses = np.where((time % 0.4e-3) >= 0.2e-3, 1.0, 0.0)
    assert rising_edge(time, pulses, 0.5) == pytest.approx(0.2e-3, abs=1e-6)
    assert rising_edge(time, pulses, 0.5, after=0.3e-3) == pytest.approx(0.6e-3, abs=1e-6)
    with pytest.raises(MeasError):
        rising_edge(time, pulses, 0.5, after=0.9e-3)


def test_current_change_inverts_the_gate_band():
    band = gate_tolerance(70.0)
    assert current_change(band, 70.0) == pytest.approx(0.05, rel=1e-6)
    assert current_change(-band, 70.0) == pytest.approx(0.05, rel=1e-6)
    # twice the step is more than twice the change, never half of it
    assert current_change(2 * band, 70.0) == pytest.approx(1.05**2 - 1, rel=1e-6)


def test_value_at_interpolates_and_refuses_outside():
    time = np.array([0.0, 1.0, 2.0])
    assert value_at(time, np.array([0.0, 2.0, 0.0]), 0.25) == pytest.approx(0.5)
    with pytest.raises(MeasError):
        value_at(time, np.zeros(3), 3.0)
