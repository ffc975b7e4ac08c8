import shutil
from pathlib import Path

import pytest

from meas import selftest_record
from meas.table import MeasError

CASE = Path(__file__).parent / "cases" / "selftest_record"


def table_rows(text):
    return [line for line in text.splitlines() if line.startswith("| tt")]


def test_known_runs():
    rows = table_rows(selftest_record.render(CASE, "a test run"))
    assert rows[0] == "| tt | 404 | 202 | 199.1 | 1.44 | 192.6 | 195.9 | met |"
    assert rows[1] == "| tt sample 1 | 318 | 159 | 174.6 | 8.91 | 175.4 | 210.5 | missed |"
    # a run without ramp figures keeps its row, the missing cells say so
    assert rows[2] == "| tt sample 2 | 394 | 197 | 199 | 1.01 | no figure | no figure | met |"
    # a run that failed is recorded with its reason, not dropped
    assert rows[3].endswith("| no figure: selftest: test mode reported fault 1020: crossing never came |")
    assert len(rows) == 4


def test_label_and_verdict():
    text = selftest_record.render(CASE, "`signoff run signoff/selftest_mismatch.toml` of commit abc1234")
    assert "of commit abc1234" in text
    assert "Sign-off verdict of that run: SIGNOFF OPEN." in text


@pytest.mark.parametrize("error, status", [(2.9, "met"), (3.0, "met"), (3.1, "missed"), (6.0, "missed")])
def test_limit(error, status):
    assert selftest_record.verdict_line({"ceq_error_pct": error}, "") == status


def copy_case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def test_garbled_figure_fails(tmp_path):
    folder = copy_case(tmp_path)
    log = folder / "spec" / "selftest" / "tt" / "command.log"
    log.write_text(log.read_text().replace("ceq_error_pct = 1.44", "ceq_error_pct = 1.4.4"))
    with pytest.raises(MeasError, match="unreadable figure line"):
        selftest_record.render(folder, "a test run")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(MeasError, match="no such sign-off folder"):
        selftest_record.render(tmp_path / "absent", "a test run")
    folder = copy_case(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(MeasError, match="no report.json"):
        selftest_record.render(folder, "a test run")
    folder = tmp_path / "empty"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text('{"verdict": "SIGNOFF OPEN"}')
    with pytest.raises(MeasError, match="no runs of the selftest bench"):
        selftest_record.render(folder, "a test run")
