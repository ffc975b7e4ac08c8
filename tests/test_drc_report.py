from pathlib import Path

import pytest

from meas import drc_report
from meas.table import MeasError

CASES = Path(__file__).resolve().parent / "cases"


def test_clean_report_has_no_errors():
    assert drc_report.errors(CASES / "drc_clean.lyrdb") == {}
    assert drc_report.main(["drc_report", str(CASES / "drc_clean.lyrdb")]) == 0


def test_errors_are_counted_by_rule(capsys):
    assert drc_report.errors(CASES / "drc_three_errors.lyrdb") == {"LU.b": 2, "M1.b": 1}
    assert drc_report.main(["drc_report", str(CASES / "drc_three_errors.lyrdb")]) == 1
    assert "drc_errors = 3" in capsys.readouterr().out


@pytest.mark.parametrize("name, message", [
    ("none.lyrdb", "missing"),
    ("drc_truncated.lyrdb", "unreadable"),
    ("drc_unknown_rule.lyrdb", "unknown rule"),
])
def test_missing_or_garbled_report_fails(name, message):
    with pytest.raises(MeasError, match=message):
        drc_report.errors(CASES / name)


def test_a_file_that_is_no_report_fails(tmp_path):
    path = tmp_path / "other.lyrdb"
    path.write_text("<?xml version='1.0'?>\n<layout/>\n")
    with pytest.raises(MeasError, match="not a DRC report"):
        drc_report.errors(path)
