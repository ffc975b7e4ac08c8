"""Settling time of sampled waveforms against their settled values."""

import math

import numpy as np

from meas.table import MeasError, strictly_increasing

BOLTZMANN_OVER_Q = 8.617333e-5


def settle_time(time, value, final, tolerance, start=0.0):
    """Time from `start` after which |value - final| stays within `tolerance`.

    Returns None when the waveform is outside the band at its last sample.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasError("waveform too short or columns of unequal length")
    strictly_increasing(time, "time")
    if not tolerance > 0:
        raise MeasError("tolerance must be positive")

    after = time >= start
    outside = np.abs(value[after] - final) > tolerance
    if not outside.any():
        return 0.0
    if outside[-1]:
        return None
    last = np.nonzero(outside)[0][-1]
    t_after, v_after = time[after], value[after]

    # interpolate the exit from the band between the last sample outside and the next
    t1, t2 = t_after[last], t_after[last + 1]
    e1 = abs(v_after[last] - final) - tolerance
    e2 = abs(v_after[last + 1] - final) - tolerance
    exit_time = t1 + (t2 - t1) * e1 / (e1 - e2) if e1 != e2 else t2
    return float(exit_time - start)


def worst_settle(time, signals, finals, tolerances, start=0.0):
    """Largest settling time over the signals: (seconds or None, name)."""
    worst, worst_name = 0.0, None
    for name, value in signals.items():
        if name not in finals or name not in tolerances:
            raise MeasError(f"no settled value or tolerance for {name}")
        result = settle_time(time, value, finals[name], tolerances[name], start)
        if result is None:
            return None, name
        if worst_name is None or result > worst:
            worst, worst_name = result, name
    if worst_name is None:
        raise MeasError("no signals to judge")
    return worst, worst_name


def gate_tolerance(temp_c, share=0.05, slope_factor=1.4):
    """Gate-voltage band of a subthreshold device whose current is within `share`."""
    thermal = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    return slope_factor * thermal * math.log(1 + share)


def rising_edge(time, value, level, after=None):
    """First time the waveform rises through `level`, at or after `after` when given."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value >= level
    crossings = np.nonzero(~above[:-1] & above[1:])[0]
    if after is not None:
        crossings = crossings[time[crossings + 1] >= after]
    if crossings.size == 0:
        raise MeasError("no rising edge found")
    i = crossings[0]
    return float(time[i] + (time[i + 1] - time[i]) * (level - value[i]) / (value[i + 1] - value[i]))


def falling_edge(time, value, level, last=True):
    """Time the waveform falls through `level`, the last such fall by default."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    below = value < level
    crossings = np.nonzero(~below[:-1] & below[1:])[0]
    if crossings.size == 0:
        raise MeasError("no falling edge found")
    i = crossings[-1] if last else crossings[0]
    return float(time[i] + (time[i + 1] - time[i]) * (value[i] - level) / (value[i] - value[i + 1]))


def value_at(time, value, when):
    """Linear interpolation of a waveform at one time inside its window."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise MeasError(f"time {when:.4g} s is outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, np.asarray(value, dtype=float)))


def current_change(gate_step, temp_c, slope_factor=1.4):
    """Relative drain-current change of a subthreshold device for a gate step, as a fraction."""
    thermal = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    return math.exp(abs(gate_step) / (slope_factor * thermal)) - 1
