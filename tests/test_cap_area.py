import pytest

from meas.cap_area import cmim_area_um2, logical_lines, plain_area_um2, subcircuits, value
from meas.table import MeasError


def netlist(tmp_path, text, name="top.sp"):
    path = tmp_path / name
    path.write_text(text)
    return path


def area(path, top="top"):
    return cmim_area_um2(subcircuits(logical_lines(path)), top)


def test_values_with_suffixes():
    assert value("36.5u", "t") == pytest.approx(36.5e-6)
    assert value("2", "t") == 2.0
    assert value("1.5e-6", "t") == pytest.approx(1.5e-6)


def test_plain_area_of_200pf():
    assert plain_area_um2(200e-12) == pytest.approx(133333.3, rel=1e-6)
    assert plain_area_um2(2e-12) == pytest.approx(1333.3, rel=1e-4)


def test_area_through_hierarchy_and_includes(tmp_path):
    netlist(tmp_path, ".subckt leaf a b\nxc a b cap_cmim w=10u l=20u  ; 0.3 pF\n.ends leaf\n", "leaf.sp")
    path = netlist(tmp_path, "* top\n.include leaf.sp\n.subckt top a b\n"
                             "xc1 a b cap_cmim\n+ w=30u l=30u\nx1 a b leaf\nx2 b a leaf m=2\n"
                             "xm a b a b sg13_lv_nmos w=1u l=1u\n.ends top\n")
    assert area(path) == pytest.approx(900 + 200 + 2 * 200)


def test_area_counts_only_below_top(tmp_path):
    path = netlist(tmp_path, ".subckt small a b\nxc a b cap_cmim w=1u l=4u\n.ends\n"
                             ".subckt big a b\nxc a b cap_cmim w=100u l=100u\nx1 a b small\n.ends\n")
    assert area(path, "small") == pytest.approx(4)
    assert area(path, "big") == pytest.approx(10004)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasError, match="not found"):
        logical_lines(tmp_path / "none.sp")


def test_missing_top_fails(tmp_path):
    path = netlist(tmp_path, ".subckt other a b\n.ends\n")
    with pytest.raises(MeasError, match="top not found"):
        area(path)


def test_garbled_size_fails(tmp_path):
    path = netlist(tmp_path, ".subckt top a b\nxc a b cap_cmim w={wc} l=10u\n.ends\n")
    with pytest.raises(MeasError, match="unparsable"):
        area(path)


def test_capacitor_without_size_fails(tmp_path):
    path = netlist(tmp_path, ".subckt top a b\nxc a b cap_cmim l=10u\n.ends\n")
    with pytest.raises(MeasError, match="without w and l"):
        area(path)


def test_unclosed_subcircuit_fails(tmp_path):
    path = netlist(tmp_path, ".subckt top a b\nxc a b cap_cmim w=1u l=1u\n")
    with pytest.raises(MeasError, match="no .ends"):
        area(path)
