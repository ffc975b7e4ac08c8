"""The adaptive bias's inputs against the M1 gates, on cut-down netlists with known answers."""
from pathlib import Path

import pytest

from meas import adapt_inputs

CASES = Path(__file__).resolve().parent / "cases/adapt_inputs"


def count(case, capsys):
    assert adapt_inputs.main([str(CASES / case / "cmult.sp")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("adapt_m1_inputs = ")
    return int(lines[-1].split("=")[1])


@pytest.mark.parametrize("case, expected", [
    ("m1_gates", 4),
    ("shifters_only", 2),
    ("output_gates", 0),
    ("crossed", 0),
])
def test_counts_the_inputs_on_their_own_sides_m1_gate(case, expected, capsys):
    assert count(case, capsys) == expected


@pytest.mark.parametrize("case, message", [
    ("no_adapt", "netlist not found"),
    ("short_device", "has 3 nodes"),
])
def test_a_missing_or_garbled_netlist_fails(case, message, capsys):
    assert adapt_inputs.main([str(CASES / case / "cmult.sp")]) == 1
    assert message in capsys.readouterr().err


def test_the_circuit_names_each_input_device(capsys):
    assert adapt_inputs.main([]) == 0
    out = capsys.readouterr().out
    for name in adapt_inputs.INPUTS:
        assert out.count(f"{name} reads ") == 1
