import klayout.db as db
import pytest

from meas import kit_rules
from meas.table import MeasError

DBU = 0.001


def draw(path, shapes):
    """shapes: list of ((layer, datatype), (x1, y1, x2, y2)) in um."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("TOP")
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tap_and_nmos(distance):
    """A substrate tie at the origin and an N+ active whose far edge is `distance` um away."""
    return [
        (kit_rules.ACTIV, (0, 0, 1, 1)), (kit_rules.PSD, (-0.2, -0.2, 1.2, 1.2)),
        (kit_rules.ACTIV, (1 + distance - 2, 0, 1 + distance, 1)),
    ]


@pytest.mark.parametrize("distance, violations", [(19.5, 0), (21.0, 1)])
def test_lu_b_distance_to_the_tie(tmp_path, distance, violations):
    path = draw(tmp_path / "lu.gds", tap_and_nmos(distance))
    assert kit_rules.check(path)["LU.b"] == violations


def test_lu_b_ignores_n_active_inside_a_well(tmp_path):
    shapes = tap_and_nmos(40.0) + [(kit_rules.NWELL, (30, -5, 50, 5))]
    assert kit_rules.check(draw(tmp_path / "lu.gds", shapes))["LU.b"] == 0


def test_lu_b_without_any_tie_flags_the_n_active(tmp_path):
    shapes = [(kit_rules.ACTIV, (0, 0, 1, 1))]
    assert kit_rules.check(draw(tmp_path / "lu.gds", shapes))["LU.b"] == 1


def two_lines(layer, width, space, run, other_width=0.2):
    """A line of `width` beside a narrow one at `space`, both `run` um long."""
    return [(layer, (0, 0, run, width)), (layer, (0, width + space, run, width + space + other_width))]


@pytest.mark.parametrize("rule, layer, width, space, run, violations", [
    # Metal1 wider than 0.3 um over a run above 1 um: 0.22 um
    ("M1.e", "Metal1", 0.5, 0.21, 5, 1), ("M1.e", "Metal1", 0.5, 0.23, 5, 0),
    ("M1.e", "Metal1", 0.29, 0.21, 5, 0), ("M1.e", "Metal1", 0.5, 0.21, 0.9, 0),
    # Metal3 wider than 0.39 um: 0.24 um
    ("M3.e", "Metal3", 0.5, 0.23, 5, 1), ("M3.e", "Metal3", 0.5, 0.25, 5, 0),
    ("M3.e", "Metal3", 0.38, 0.23, 5, 0),
    # wider than 10 um over a run above 10 um: 0.6 um
    ("M2.f", "Metal2", 11, 0.5, 20, 1), ("M2.f", "Metal2", 11, 0.7, 20, 0),
    ("M2.f", "Metal2", 11, 0.5, 9, 0),
    # TopMetal2 wider than 5 um over a run above 50 um: 5 um
    ("TM2.bR", "TopMetal2", 6, 4.5, 60, 1), ("TM2.bR", "TopMetal2", 6, 5.5, 60, 0),
    ("TM2.bR", "TopMetal2", 6, 4.5, 40, 0),
])
def test_wide_line_spacing(tmp_path, rule, layer, width, space, run, violations):
    layer_number = kit_rules.METALS[layer]
    path = draw(tmp_path / "wide.gds", two_lines(layer_number, width, space, run, other_width=2.0 if width > 5 else 0.2))
    assert kit_rules.check(path)[rule] == violations


def test_the_narrow_side_of_a_wide_line_is_also_checked(tmp_path):
    # the narrow line lies below the wide one this time
    layer = kit_rules.METALS["Metal1"]
    shapes = [(layer, (0, 0, 5, 0.2)), (layer, (0, 0.41, 5, 0.91))]
    assert kit_rules.check(draw(tmp_path / "wide.gds", shapes))["M1.e"] == 1


def test_missing_or_unreadable_gds_fails(tmp_path):
    with pytest.raises(MeasError):
        kit_rules.check(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a layout")
    with pytest.raises(MeasError):
        kit_rules.check(garbled)


def test_main_fails_on_a_violation_and_passes_a_clean_layout(tmp_path):
    clean = draw(tmp_path / "clean.gds", tap_and_nmos(19.5))
    far = draw(tmp_path / "far.gds", tap_and_nmos(21.0))
    assert kit_rules.main(["kit_rules", str(clean)]) == 0
    assert kit_rules.main(["kit_rules", str(far)]) == 1
