import pytest

from meas.selftest_cmd import check_tran_end, deck, echoed, nodesets
from meas.table import MeasError


def op_log(count, extra=""):
    lines = [f"xdut.n{i} = {0.1 * i:.4e}" for i in range(count)]
    return "Note: Starting dynamic gmin stepping\n" + "\n".join(lines) + "\n" + extra


def test_nodesets_keep_nodes_and_drop_branches_and_skipped():
    log = op_log(120, "vdd#branch = -2.7e-06\nxdut.xcomp.a = 5.8e-01\n")
    lines = nodesets(log, {"xdut.xcomp.a"})
    assert len(lines) == 120
    assert ".nodeset v(xdut.n3)=3.0000e-01" in lines
    assert not any("#" in line or "xcomp.a" in line for line in lines)


def test_nodesets_fail_on_garbled_or_short_output():
    with pytest.raises(MeasError):
        nodesets(op_log(120, "xdut.bad = nan-ish\n"), set())
    with pytest.raises(MeasError):
        nodesets(op_log(120, "xdut.bad = nan\n"), set())
    with pytest.raises(MeasError):
        nodesets(op_log(20), set())


def test_deck_swaps_includes_and_control(tmp_path, monkeypatch):
    env = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_VDD": "1.08"}
    path = deck("benches/selftest_tran.sp", env, "op", [".param rlvla=500"], ".control\nop\n.endc")
    text = path.read_text()
    assert ".include /h.spice" in text and ".include /n.spice" in text
    assert "circuits/tidmul.sp" not in text
    assert ".param vdd=1.08" in text and ".param rlvla=500" in text
    assert "\nop\n" in text and "tran " not in text and text.rstrip().endswith(".end")


def tran_log(points, limit=200000):
    return f"stop condition met\ntran_points = {points}\ntran_point_limit = {limit}\n"


def test_tran_end_passes_a_finished_frame():
    check_tran_end(tran_log(61000), [0.0, 300e-6], frame_seen=True)


def test_tran_end_fails_on_the_point_limit_or_a_missing_frame():
    with pytest.raises(MeasError, match="limit of 200000"):
        check_tran_end(tran_log(200000), [0.0, 250e-6], frame_seen=False)
    with pytest.raises(MeasError, match="no SDO frame"):
        check_tran_end(tran_log(90000), [0.0, 700e-6], frame_seen=False)


def test_echoed_reads_once_and_fails_on_missing_duplicate_or_garbled():
    assert echoed(tran_log(1234), "tran_points") == 1234
    with pytest.raises(MeasError):
        echoed("tran_point_limit = 5\n", "tran_points")
    with pytest.raises(MeasError):
        echoed(tran_log(1) + tran_log(2), "tran_points")
    with pytest.raises(MeasError):
        echoed("tran_points = many\n", "tran_points")


def test_cut_length_reads_the_parameter_and_fails_on_garbled(monkeypatch):
    from meas.selftest_cmd import cut_length
    monkeypatch.delenv("SIGNOFF_CUT_US", raising=False)
    assert cut_length() is None
    monkeypatch.setenv("SIGNOFF_CUT_US", "60")
    assert cut_length() == 60.0
    for text in ("sixty", "0", "-5", "900"):
        monkeypatch.setenv("SIGNOFF_CUT_US", text)
        with pytest.raises(MeasError):
            cut_length()


def test_compare_with_reference_counts_changed_clocks(tmp_path, monkeypatch, capsys):
    import meas.selftest_cmd as command
    monkeypatch.setattr(command, "DECISIONS", tmp_path)
    (tmp_path / "tt.txt").write_text("# reference\n0\n0\n1\n1\n")
    command.compare_with_reference([0, 1, 1, 1, 0], "tt")
    out = capsys.readouterr().out
    assert "decisions_compared = 4" in out and "decisions_changed = 1" in out
    with pytest.raises(MeasError, match="no reference decisions"):
        command.compare_with_reference([0, 1], "ss_1v08_0c")


def test_run_names_ngspice_error(tmp_path, monkeypatch):
    import subprocess

    import meas.selftest_cmd as command

    class Result:
        returncode = 1
        stdout = "Note: Transient op started\nError: Transient op failed, timestep too small\n"
        stderr = ""

    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: Result())
    path = tmp_path / "deck.sp"
    path.write_text("* deck\n.end\n")
    with pytest.raises(MeasError, match="Transient op failed, timestep too small"):
        command.run(path)
