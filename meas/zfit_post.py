"""Post script of the cmult_ac bench: reads zin.txt in $SIGNOFF_DIR and prints the figures."""

import os
import sys
from pathlib import Path

from meas import zfit
from meas.table import MeasError, read_table, run_script

CB_NOMINAL = 2.0e-12
CAP_FACTOR = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


def main(argv):
    paths = [arg for arg in argv[1:] if not arg.startswith("--")]
    folder = Path(paths[0] if paths else os.environ.get("SIGNOFF_DIR", "."))
    table = read_table(folder / "zin.txt", ["zre", "zim"])
    freq = table["scale"]
    z = table["zre"] + 1j * table["zim"]

    # The fit starts at 2 Hz because some mismatch samples carry a second slow term below
    # 1 Hz that the one-corner model has no place for. A corner under 2 Hz is then read from
    # the slope it leaves in the band, and coupling_gap_pct is the figure to trust.
    result = zfit.fit(freq, z, 2.0, 1e3)
    cap = os.environ.get("SIGNOFF_CAP", "typ")
    if cap not in CAP_FACTOR:
        raise MeasError(f"unknown cap corner {cap!r}")
    cb = CB_NOMINAL * CAP_FACTOR[cap]

    print(f"ceq_1hz_pf = {zfit.ceq_at(freq, z, 1.0) * 1e12:.4g}")
    print(f"ceq_2p3hz_pf = {zfit.ceq_at(freq, z, 2.3) * 1e12:.4g}")
    print(f"ceq_10hz_pf = {zfit.ceq_at(freq, z, 10.0) * 1e12:.4g}")
    print(f"coupling_gap_pct = {zfit.coupling_gap(freq, z) * 100:.3g}")
    print(f"phase_lag_min_deg = {zfit.phase_lag_min(freq, z, 10.0, 1e3):.4g}")
    print(f"k = {result['ceq'] / cb:.4g}")
    print(f"corner_hz = {result['corner_hz']:.4g}")
    print(f"esr_kohm = {result['esr'] * 1e-3:.4g}")
    # a negative parallel conductance prints as a negative PLR
    print(f"plr_gohm = {result['plr'] * 1e-9:.4g}")
    print(f"fit_error_pct = {result['worst_error'] * 100:.3g}")

    if "--table" in argv:
        print(f"{'f_hz':>8} {'ceq_pf':>9} {'phase_deg':>10}")
        for f0 in (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000):
            ceq = zfit.ceq_at(freq, z, f0) * 1e12
            phase = zfit.phase_at(freq, z, f0)
            print(f"{f0:>8g} {ceq:>9.4g} {phase:>10.4g}")
    return 0


if __name__ == "__main__":
    run_script(lambda: main(sys.argv), "zfit_post")
