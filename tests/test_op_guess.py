from pathlib import Path

import pytest

from meas.op_guess import main, nodesets, solution
from meas.table import MeasError, finite_float

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_solution_reads_the_table():
    values = solution(read("op_solution.log"))
    assert values["outp"] == pytest.approx(0.507756)
    assert values["outn"] == pytest.approx(0.406614)
    assert values["xdut.xcmult.n37"] == pytest.approx(0.37)
    assert len(values) == 120


def test_nodesets_keep_circuit_nets_only():
    lines = nodesets(read("op_solution.log"))
    assert ".nodeset v(outp)=0.507756" in lines
    assert ".nodeset v(outn)=0.406614" in lines
    assert ".nodeset v(xdut.xcmult.n37)=0.37" in lines
    text = "\n".join(lines)
    for dropped in ("v(vdd)", "v(shp)", "xcomp.a", ".xcore.", "#branch"):
        assert dropped not in text
    assert len(lines) == 115


def test_fallback_garbled_short_and_missing_fail(tmp_path):
    for name in ("op_solution_fallback.log", "op_solution_garbled.log", "op_solution_short.log"):
        with pytest.raises(MeasError):
            nodesets(read(name))
    with pytest.raises(MeasError):
        nodesets("Circuit: * filter\nno table here\n")
    with pytest.raises(MeasError):
        main(["op_guess", str(tmp_path / "missing.log"), "abc1234"])


def test_finite_float_reads_numbers_and_names_what_failed():
    assert finite_float("-2.5e-3", "x") == -2.5e-3
    with pytest.raises(MeasError, match="net7: unparsable"):
        finite_float("0.4.5", "net7")
    with pytest.raises(MeasError, match="net7: non-finite"):
        finite_float("nan", "net7")
    with pytest.raises(MeasError, match="non-finite"):
        finite_float("-inf", "net7")


def test_main_names_the_commit_and_needs_it(tmp_path, capsys):
    main(["op_guess", str(CASES / "op_solution.log"), "abc1234"])
    out = capsys.readouterr().out
    assert "on the circuits of abc1234" in out and out.count(".nodeset") >= 100
    with pytest.raises(SystemExit):
        main(["op_guess", str(CASES / "op_solution.log")])
