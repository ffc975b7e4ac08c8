"""Post script of the filter bench: reads filter.txt in $SIGNOFF_DIR, prints gain and fc_hz.

The step starts from the bench's operating point, so a point that fell back to the transient
solver (which lands on a dead state of the multiplier) gives no figure.
"""

import os
import sys
from pathlib import Path

from meas.step import first_order_step
from meas.table import converged_operating_points, read_table, run_script

T_STEP = 1e-3


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    converged_operating_points(folder)
    table = read_table(folder / "filter.txt", ["vin", "vout"], min_rows=50)
    gain, fc = first_order_step(table["scale"], table["vin"], table["vout"], T_STEP)
    print(f"gain = {gain:.4g}")
    print(f"fc_hz = {fc:.4g}")
    return 0


if __name__ == "__main__":
    run_script(lambda: main(sys.argv), "filter_post")
