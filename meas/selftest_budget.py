"""Cost of the test-mode transient per clock, and the comparator's decisions clock by clock."""

import re

import numpy as np

from meas.table import MeasError

# sampling point of CMP after each rising CLK edge, well after regeneration and the latch
DECISION_DELAY_S = 100e-9

# parts of the 500 ns clock cycle, from the rising edge (start and end in ns)
CYCLE_PARTS = (
    ("rising edge", 0, 5),
    ("regeneration", 5, 20),
    ("high phase", 20, 250),
    ("falling edge", 250, 255),
    ("precharge", 255, 270),
    ("low phase", 270, 500),
)

# ngspice `rusage all` lines for the transient
RUSAGE = {
    "accepted": r"^Accepted timepoints\s*=\s*(\d+)",
    "rejected": r"^Rejected timepoints\s*=\s*(\d+)",
    "iterations": r"^Transient iterations\s*=\s*(\d+)",
    "seconds": r"^Transient analysis time\s*=\s*([0-9.eE+-]+)",
}


def rusage(log):
    """Accepted, rejected and tried points, Newton iterations and analysis time from `rusage all`."""
    values = {}
    for name, pattern in RUSAGE.items():
        found = re.findall(pattern, log, re.MULTILINE)
        if len(found) != 1:
            raise MeasError(f"rusage: {name} printed {len(found)} times, expected once")
        values[name] = float(found[0])
    values["tried"] = values["accepted"] + values["rejected"]
    if values["accepted"] <= 0 or values["iterations"] < values["tried"]:
        raise MeasError(f"rusage: {values['iterations']:.0f} iterations for {values['tried']:.0f} points")
    return values


def rising_edges(time, clock, threshold):
    """Times at which the clock rises through the threshold, interpolated between points."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.shape != clock.shape or time.size < 2:
        raise MeasError("clock: time and clock differ in length or hold under two points")
    above = clock >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size < 2:
        raise MeasError("clock: fewer than two rising edges")
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def points_per_part(time, edges):
    """Mean accepted points a clock cycle in each part of the cycle, over the whole cycles."""
    time = np.asarray(time, dtype=float)
    edges = np.asarray(edges, dtype=float)
    period = float(np.median(np.diff(edges)))
    inside = (time >= edges[0]) & (time < edges[-1])
    cycle = np.searchsorted(edges, time[inside], side="right") - 1
    phase = (time[inside] - edges[cycle]) / period * 500.0
    cycles = edges.size - 1
    parts = {}
    for name, start, end in CYCLE_PARTS:
        parts[name] = np.count_nonzero((phase >= start) & (phase < end)) / cycles
    parts["whole cycle"] = np.count_nonzero(inside) / cycles
    return parts


def decisions(time, cmp, edges, threshold):
    """CMP read DECISION_DELAY_S after each rising edge, as 0 or 1, one a clock."""
    samples = np.interp(np.asarray(edges) + DECISION_DELAY_S, time, cmp)
    return [int(value >= threshold) for value in samples]


def clocked(time, enable, edges, threshold):
    """Whether the comparator's enable was high at each rising edge, one a clock.

    With the enable low the comparator does not decide and CMP holds the decision before.
    """
    return [bool(value >= threshold) for value in np.interp(np.asarray(edges), time, enable)]


def wrong_decisions(time, node, level, edges, bits, margin, enabled=None):
    """Clocks at which CMP disagrees with the node against its level by more than the margin.

    Clocks at which the comparator was stopped (enabled False) are left out.
    """
    node_at_edge = np.interp(edges, time, node) - np.interp(edges, time, level)
    wrong = []
    for index, (difference, bit) in enumerate(zip(node_at_edge, bits)):
        if enabled is not None and not enabled[index]:
            continue
        if abs(difference) > margin and bit != int(difference > 0):
            wrong.append((index, float(difference)))
    return wrong


def compare_decisions(reference, trial, enabled=None):
    """Clock indices at which two runs' decisions differ, over the clocks both ran.

    Clocks at which the trial's comparator was stopped (enabled False) are left out.
    """
    if not reference or not trial:
        raise MeasError("decisions: an empty run")
    shared = min(len(reference), len(trial))
    return [index for index in range(shared)
            if reference[index] != trial[index] and (enabled is None or enabled[index])]


def change_clocks(bits):
    """Clock indices at which CMP changed from the clock before."""
    return [index for index in range(1, len(bits)) if bits[index] != bits[index - 1]]


def read_decisions(text):
    """A file of CMP decisions, one 0 or 1 a line, comments after #."""
    bits = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        if line not in ("0", "1"):
            raise MeasError(f"decisions: line {number} reads {line!r}, not 0 or 1")
        bits.append(int(line))
    if not bits:
        raise MeasError("decisions: no decisions in the file")
    return bits
