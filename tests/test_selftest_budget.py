import numpy as np
import pytest

from meas.selftest_budget import (change_clocks, clocked, compare_decisions, decisions, points_per_part,
                                  read_decisions, rising_edges, rusage, wrong_decisions)
from meas.table import MeasError

RUSAGE_LOG = """Total iterations = 56363
Transient iterations = 56345
Circuit Equations = 3514
Transient timepoints = 14061
Accepted timepoints = 11505
Rejected timepoints = 2556
Total analysis time (seconds) = 302.99
Transient analysis time = 302.393
"""


def square(time, period=500e-9):
    phase = time / period - np.floor(time / period + 1e-9)
    return np.where(phase < 0.5 - 1e-9, 1.2, 0.0)


def clock(cycles, period=500e-9, points=200):
    time = np.arange(cycles * points) * (period / points)
    return time, square(time, period)


def test_rusage_reads_the_transient_figures():
    values = rusage(RUSAGE_LOG)
    assert values["tried"] == 14061 and values["accepted"] == 11505 and values["rejected"] == 2556
    assert values["iterations"] / values["tried"] == pytest.approx(4.007, abs=1e-3)
    assert values["seconds"] == pytest.approx(302.393)


def test_rusage_fails_on_missing_garbled_or_inconsistent_lines():
    with pytest.raises(MeasError, match="accepted"):
        rusage(RUSAGE_LOG.replace("Accepted timepoints = 11505\n", ""))
    with pytest.raises(MeasError):
        rusage(RUSAGE_LOG.replace("Rejected timepoints = 2556", "Rejected timepoints = many"))
    with pytest.raises(MeasError, match="iterations"):
        rusage(RUSAGE_LOG.replace("Transient iterations = 56345", "Transient iterations = 9000"))
    with pytest.raises(MeasError):
        rusage(RUSAGE_LOG + "Accepted timepoints = 3\n")


def test_rising_edges_fall_on_the_cycle_starts():
    time, clk = clock(5)
    edges = rising_edges(time, clk, 0.6)
    assert edges.size == 4
    assert np.diff(edges) == pytest.approx([500e-9] * 3)
    with pytest.raises(MeasError):
        rising_edges(time, np.zeros_like(time), 0.6)


def test_points_per_part_counts_dense_steps_in_their_part():
    period = 500e-9
    time, clk = clock(4, points=500)
    extra = np.concatenate([cycle * period + 250.5e-9 + np.arange(30) * 0.1e-9 for cycle in range(4)])
    order = np.argsort(np.concatenate([time, extra]))
    dense = np.concatenate([time, extra])[order]
    dense_clk = square(dense)
    parts = points_per_part(dense, rising_edges(dense, dense_clk, 0.6))
    sparse = points_per_part(time, rising_edges(time, clk, 0.6))
    assert parts["falling edge"] - sparse["falling edge"] == pytest.approx(30, abs=1)
    assert parts["whole cycle"] - sparse["whole cycle"] == pytest.approx(30, abs=1)
    assert parts["rising edge"] == sparse["rising edge"]


def test_decisions_follow_cmp_after_each_edge_and_flag_wrong_ones():
    time, clk = clock(6)
    edges = rising_edges(time, clk, 0.6)
    cmp = np.where(time > edges[2] + 10e-9, 1.2, 0.0)
    bits = decisions(time, cmp, edges, 0.6)
    assert bits == [0, 0, 1, 1, 1]
    assert change_clocks(bits) == [2]

    # node above its level from the second edge on, so the first 1 comes one clock late
    node = np.where(time > edges[1] - 20e-9, 0.41, 0.39)
    wrong = wrong_decisions(time, node, np.full_like(time, 0.40), edges, bits, 2e-3)
    assert [index for index, _ in wrong] == [1]
    assert wrong[0][1] == pytest.approx(0.01)
    assert wrong_decisions(time, 0.8 - node, np.full_like(time, 0.40), edges, bits, 2e-3) != []

    # with the comparator gated off at the second edge, its held decision is not wrong
    enable = np.where((time > edges[0] + 250e-9) & (time < edges[1] + 250e-9), 0.0, 1.2)
    enabled = clocked(time, enable, edges, 0.6)
    assert enabled == [True, False, True, True, True]
    assert wrong_decisions(time, node, np.full_like(time, 0.40), edges, bits, 2e-3, enabled) == []


def test_compare_decisions_both_orders_and_empty():
    assert compare_decisions([0, 0, 1, 1], [0, 1, 1, 1, 0]) == [1]
    assert compare_decisions([0, 1, 1, 1, 0], [0, 0, 1, 1]) == [1]
    assert compare_decisions([0, 0, 1, 1], [0, 1, 1, 0], [True, False, True, True]) == [3]
    with pytest.raises(MeasError):
        compare_decisions([], [1])


def test_read_decisions_fails_on_garbled_or_empty(tmp_path):
    assert read_decisions("# clock 0 first\n0\n1\n\n1  # a crossing\n") == [0, 1, 1]
    with pytest.raises(MeasError, match="line 2"):
        read_decisions("0\n0.5\n")
    with pytest.raises(MeasError):
        read_decisions("# nothing\n")
