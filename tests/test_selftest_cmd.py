import pytest

from meas.selftest_cmd import deck, nodesets
from meas.table import MeasError


def op_log(count, extra=""):
    lines = [f"xdut.n{i} = {0.1 * i:.4e}" for i in range(count)]
    return "Note: Starting dynamic gmin stepping\n" + "\n".join(lines) + "\n" + extra


def test_nodesets_keep_nodes_and_drop_branches_and_skipped():
    log = op_log(120, "vdd#branch = -2.7e-06\nxdut.xcomp.q = 5.8e-01\n")
    lines = nodesets(log, {"xdut.xcomp.q"})
    assert len(lines) == 120
    assert ".nodeset v(xdut.n3)=3.0000e-01" in lines
    assert not any("#" in line or "xcomp.q" in line for line in lines)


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
