import pytest

from meas.cap_area import (cmim_area_um2, layout_area_um2, logical_lines, net_capacitance,
                            plain_area_um2, subcircuits, value)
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


EXTRACTED = """* core, extracted
.subckt core XA XB SNA VSS
X0 XA XB cap_cmim l=36.5u w=36.5u
X1 SNA VTR n1 VSS sg13_lv_nmos w=0.15u l=10u
Cw0 XA VSS 12f
Cw1 XA XB 2.5f
Cw2 XB VSS 4e-15
Cw3 SNA XA 0.5f
Cw4 n1 VSS 1f
.ends core
"""


def test_wiring_capacitance_of_listed_nets(tmp_path):
    lines = logical_lines(netlist(tmp_path, EXTRACTED))
    totals = net_capacitance(lines, "core", ["XA", "XB", "SNA", "SC"])
    assert totals["XA"] == pytest.approx(15e-15)
    assert totals["XB"] == pytest.approx(6.5e-15)
    assert totals["SNA"] == pytest.approx(0.5e-15)
    assert totals["SC"] == 0.0


def test_schematic_core_without_wiring_fails(tmp_path):
    path = netlist(tmp_path, ".subckt core XA XB\nX0 XA XB cap_cmim l=36.5u w=36.5u\n.ends core\n")
    with pytest.raises(MeasError, match="not an extracted netlist"):
        net_capacitance(logical_lines(path), "core", ["XA"])


def test_garbled_wiring_capacitor_fails(tmp_path):
    path = netlist(tmp_path, EXTRACTED.replace("Cw2 XB VSS 4e-15", "Cw2 XB VSS four"))
    with pytest.raises(MeasError, match="unparsable"):
        net_capacitance(logical_lines(path), "core", ["XB"])
    path = netlist(tmp_path, EXTRACTED.replace("Cw2 XB VSS 4e-15", "Cw2 XB"), "short.sp")
    with pytest.raises(MeasError, match="two nodes and a value"):
        net_capacitance(logical_lines(path), "core", ["XB"])


def test_missing_core_in_netlist_fails(tmp_path):
    with pytest.raises(MeasError, match="not found"):
        net_capacitance(logical_lines(netlist(tmp_path, EXTRACTED)), "other", ["XA"])


def test_layout_area_from_the_bounding_box(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    top = layout.create_cell("core")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(-10, 0, 30, 50))
    top.shapes(layout.layer(10, 0)).insert(db.DBox(0, 5, 5, 60))
    layout.write(str(tmp_path / "core.gds"))
    assert layout_area_um2(tmp_path / "core.gds", "core") == pytest.approx(40 * 60)


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(MeasError, match="missing"):
        layout_area_um2(tmp_path / "none.gds", "core")
    (tmp_path / "bad.gds").write_bytes(b"not a gds file")
    with pytest.raises(MeasError, match="unreadable"):
        layout_area_um2(tmp_path / "bad.gds", "core")


def test_first_definition_wins(tmp_path):
    path = netlist(tmp_path, ".subckt top a b\nx1 a b leaf\n.ends\n"
                             ".subckt leaf a b\nxc a b cap_cmim w=10u l=10u\n.ends\n"
                             ".subckt leaf a b\nxc a b cap_cmim w=20u l=20u\n.ends\n")
    assert area(path) == pytest.approx(100)


def test_instance_of_an_unknown_subcircuit_fails(tmp_path):
    path = netlist(tmp_path, ".subckt top a b\nx1 a b missing_leaf\nxm a b a b sg13_lv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(MeasError, match="missing_leaf not found"):
        area(path)
