import pytest

from meas.selftest_cmd import ROOT, absolute_include, check_tran_end, deck, echoed, missing_leaves, nodesets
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


def core_netlist(folder, extra=""):
    netlist = folder / "n.spice"
    netlist.write_text(".subckt cmult_core VDD VSS XA XB\nr1 XA XB 1k\n.ends\n" + extra)
    return netlist


def test_deck_swaps_includes_and_control(tmp_path):
    netlist = core_netlist(tmp_path)
    env = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_VDD": "1.08"}
    path = deck("benches/selftest_tran.sp", env, "op", [".param rlvla=500"], ".control\nop\n.endc")
    text = path.read_text()
    assert ".include /h.spice" in text and f".include {netlist}" in text
    assert f".include {ROOT}/circuits/tidmul.sp" in text and "../circuits" not in text
    assert ".param vdd=1.08" in text and ".param rlvla=500" in text
    assert "\nop\n" in text and "tran " not in text and text.rstrip().endswith(".end")


def test_missing_leaves_are_the_cells_the_netlist_lacks(tmp_path):
    leaves = missing_leaves(core_netlist(tmp_path))
    names = {path.stem for path in leaves}
    assert "cmult_core" not in names and {"comparator", "bias", "cmult_feed"} <= names
    assert all(path.is_file() for path in leaves)
    # a subcircuit defined in a file that the netlist includes counts too, in any case
    (tmp_path / "more.spice").write_text(".SUBCKT COMPARATOR a b\n.ends\n")
    names = {path.stem for path in missing_leaves(core_netlist(tmp_path, ".include more.spice\n"))}
    assert "comparator" not in names and "bias" in names


def test_missing_leaves_fail_on_a_missing_netlist_or_library(tmp_path):
    with pytest.raises(MeasError, match="netlist missing"):
        missing_leaves(tmp_path / "none.spice")
    config = tmp_path / "broken.toml"
    config.write_text("[library]\ncells = [\"bias\"]\n")
    with pytest.raises(MeasError, match="no \\[library\\]"):
        missing_leaves(core_netlist(tmp_path), config)


def test_absolute_include_keeps_absolute_and_root_paths():
    folder = ROOT / "benches"
    assert absolute_include(".include ../circuits/tidmul.sp", folder) == f".include {ROOT}/circuits/tidmul.sp"
    assert absolute_include(".include /a/b.sp", folder) == ".include /a/b.sp"
    assert absolute_include(".include $ROOT/benches/op_guess.inc", folder) == ".include $ROOT/benches/op_guess.inc"
    assert absolute_include("r1 a b 1k", folder) == "r1 a b 1k"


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
    command.compare_with_reference([0, 1, 1, 1, 0], "tt", [True, False, True, True, True])
    out = capsys.readouterr().out
    assert "decisions_compared = 3" in out and "decisions_changed = 0" in out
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


def test_deck_runs_the_logic_from_a_copy_in_the_run_folder(tmp_path, monkeypatch):
    import meas.selftest_cmd as command

    root = tmp_path / "Project"
    (root / "benches").mkdir(parents=True)
    (root / "build" / "logic").mkdir(parents=True)
    (root / "build" / "logic" / "selftest_cosim.vvp").write_text("#! vvp image\n")
    (root / "benches" / "b.sp").write_text(
        '* b\n.model l d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/selftest_cosim.vvp"]\n.end\n')
    monkeypatch.setattr(command, "ROOT", root)
    monkeypatch.setattr(command, "missing_leaves", lambda netlist: [])
    run_folder = tmp_path / "Run"
    run_folder.mkdir()
    env = {"SIGNOFF_HEADER": "/h.spice", "SIGNOFF_NETLIST": "/n.spice", "SIGNOFF_DIR": str(run_folder),
           "SIGNOFF_VDD": "1.2"}
    text = command.deck("benches/b.sp", env, "b").read_text()
    assert 'sim_args=["selftest_cosim.vvp"]' in text and str(root) not in text
    assert (run_folder / "selftest_cosim.vvp").read_text() == "#! vvp image\n"
    (root / "build" / "logic" / "selftest_cosim.vvp").unlink()
    with pytest.raises(MeasError, match="no logic image"):
        command.deck("benches/b.sp", env, "b")


def test_run_fails_when_the_logic_did_not_load(tmp_path, monkeypatch):
    import subprocess

    import meas.selftest_cmd as command

    class Result:
        returncode = 0
        stdout = "Warning: mismatched XSPICE/co-simulator input counts: 4/0.\n"
        stderr = "/tmp/x/selftest_cosim.vvp: Unable to open input file.\n"

    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: Result())
    path = tmp_path / "deck.sp"
    path.write_text("* deck\n.end\n")
    with pytest.raises(MeasError, match="did not load its design"):
        command.run(path)
