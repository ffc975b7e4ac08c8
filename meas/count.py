"""Ceq from the test mode's two counted ramps, and the serial frame on SDO."""

import numpy as np

from meas.table import MeasError

ITEST = 200e-9
FCLK = 2e6
DV = 0.1
FRAME_BITS = 10
FAULT_CODES = {
    1020: "crossing never came",
    1021: "OUTP already above LVLA when the rising ramp armed",
    1022: "OUTP already below LVLB when the falling ramp armed",
    1023: "count overflow",
}


def ceq_from_counts(total, itest=ITEST, fclk=FCLK, dv=DV):
    """Ceq = Itest*(Nup + Ndown)/(2*fclk*dV) from the accumulated sum of both ramps."""
    if total in FAULT_CODES:
        raise MeasError(f"test mode reported fault {total}: {FAULT_CODES[total]}")
    if not 0 < total < 1020:
        raise MeasError(f"count {total} outside the valid range")
    return itest * total / (2 * fclk * dv)


def decode_frame(bits):
    """Sum from SDO sampled once per clock: a start bit of 1, then ten bits MSB first."""
    bits = [int(bit) for bit in bits]
    if any(bit not in (0, 1) for bit in bits):
        raise MeasError("SDO samples must be 0 or 1")
    if 1 not in bits:
        raise MeasError("no start bit on SDO")
    first = bits.index(1)
    frame = bits[first + 1 : first + 1 + FRAME_BITS]
    if len(frame) < FRAME_BITS:
        raise MeasError(f"SDO frame cut short: {len(frame)} of {FRAME_BITS} bits")
    if any(bits[first + 1 + FRAME_BITS :]):
        raise MeasError("SDO not low after the frame")
    return int("".join(str(bit) for bit in frame), 2)


def sample_on_edges(time, clock, data, threshold, edge="falling"):
    """Data sampled at each clock edge of the given sense (threshold crossing)."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    data = np.asarray(data, dtype=float)
    if edge not in ("rising", "falling"):
        raise MeasError(f"unknown edge {edge!r}")
    above = clock >= threshold
    if edge == "rising":
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    if edges.size == 0:
        raise MeasError("no clock edges")
    return [int(np.interp(time[i + 1], time, data) >= threshold) for i in edges]


def error_pct(ceq_count, ceq_ac):
    if not ceq_ac > 0:
        raise MeasError("ac-fit Ceq must be positive")
    return 100.0 * abs(ceq_count - ceq_ac) / ceq_ac


def ramp_ceq(time, voltage, driven, low, high, sign, itest=ITEST, min_points=8):
    """Ceq = Itest/|dV/dt| from the longest driven stretch of a ramp between two levels.

    sign is +1 for a rising ramp and -1 for a falling one; a slope of the other sign fails.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    driven = np.asarray(driven, dtype=bool)
    if not time.shape == voltage.shape == driven.shape:
        raise MeasError("ramp: time, voltage and drive differ in length")
    if sign not in (1, -1):
        raise MeasError(f"ramp: sign must be +1 or -1, not {sign!r}")
    inside = driven & (voltage > low) & (voltage < high)

    # longest run of consecutive samples inside the window
    best, start = (0, 0), None
    for index, flag in enumerate(np.append(inside, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if index - start > best[1] - best[0]:
                best = (start, index)
            start = None
    first, last = best
    if last - first < min_points:
        raise MeasError(f"ramp: fewer than {min_points} samples between {low:g} and {high:g} V while driven")
    slope = np.polyfit(time[first:last], voltage[first:last], 1)[0]
    if slope * sign <= 0:
        raise MeasError(f"ramp: slope {slope:.3g} V/s has the wrong sign")
    return itest / abs(slope)
