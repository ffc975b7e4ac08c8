"""Two of the kit's rules measured on a GDS with our own code: LU.b and the wide-line spacing.

Usage: python -m meas.kit_rules CELL.gds [TOPCELL]
"""

import sys
from pathlib import Path

import klayout.db as db

from meas.table import MeasError, run_script

# GDS layer and datatype of the drawn layers used here
ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B_DISTANCE = 20.0

# (rule, layer, line wider than, parallel run above, smallest space), um
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no GDS (missing file)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasError(f"{path}: unreadable GDS ({error})") from None
    if top is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise MeasError(f"{path}: {len(tops)} top cells, name the one to check")
        cell = tops[0]
    else:
        cell = layout.cell(top)
        if cell is None:
            raise MeasError(f"{path}: no cell {top!r}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def lu_b(layout, cell):
    """N+ active outside every N-well farther than 20 um from a substrate tie."""
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    pwell_block = region(layout, cell, PWELL_BLOCK)
    extent = db.Region(cell.bbox().enlarged(1, 1))
    pwell = extent - nwell - pwell_block

    n_active = (activ - (psd + region(layout, cell, NSD_BLOCK))) & pwell
    taps = (activ & psd) & pwell
    reach = taps.sized(round(LU_B_DISTANCE / dbu), 2) if not taps.is_empty() else db.Region()
    return (n_active - reach).merged()


def wide_spacing(layout, cell, layer, wider, run, space):
    """Edge pairs closer than space where one side is a line wider than `wider` over a run above `run`."""
    dbu = layout.dbu
    metal = region(layout, cell, METALS[layer])
    half = round(wider / dbu / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.EdgePairs()

    pairs = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None,
                              round(run / dbu) + 1, None)
    touching = wide.sized(1)
    found = db.EdgePairs()
    for pair in pairs.each():
        gap = db.Region(pair.polygon(0))
        if not (gap & touching).is_empty():
            found.insert(pair)
    return found


def check(path, top=None):
    layout, cell = load(path, top)
    result = {"LU.b": lu_b(layout, cell).count()}
    for rule, layer, wider, run, space in WIDE_SPACING:
        result[rule] = wide_spacing(layout, cell, layer, wider, run, space).count()
    return result


def main(argv):
    if len(argv) < 2:
        raise MeasError("usage: python -m meas.kit_rules CELL.gds [TOPCELL]")
    result = check(argv[1], argv[2] if len(argv) > 2 else None)
    for rule, count in result.items():
        print(f"{rule} = {count}")
    print(f"lu_b_violations = {result['LU.b']}")
    print(f"wide_space_violations = {sum(count for rule, count in result.items() if rule != 'LU.b')}")
    broken = [rule for rule, count in result.items() if count]
    if broken:
        print(f"kit_rules: violations of {', '.join(broken)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    run_script(lambda: main(sys.argv), "kit_rules")
