"""Post script of the wake and startup benches.

The deck writes NAME.txt (the transient: vcm, the gate nets g_* of the multiplier's bias
devices, WAKE, READY, and en for wake or vdd for startup) and NAME_final.txt (the same nets
and the supply at EN high with the presets open, from a dc sweep whose last row is the
settled point). Gate nets are judged against the
voltage that moves the device current by 5% in subthreshold, vcm against 5 mV.
"""

import os
import sys
from pathlib import Path

import numpy as np

from meas.settle import (current_change, falling_edge, gate_tolerance, rising_edge,
                         value_at, worst_settle)
from meas.table import MeasError, converged_operating_points, read_table, run_script

VCM_TOLERANCE = 5e-3
# The CMFB holds the node within 20 mV of 0.45 V, so an operating point further off than
# this is a dead state of the multiplier and gives no settled values.
VCM_WORKING = 0.45
VCM_WORKING_BAND = 0.05
M1_GATES = ("g_m1a", "g_m1b")
OUTPUT_GATES = ("g_m5a", "g_m5b")


def judged_nets(path):
    header = path.read_text().split("\n", 1)[0].split() if path.is_file() else []
    nets = [column for column in header[1:] if column == "vcm" or column.startswith("g_")]
    if "vcm" not in nets or len(nets) < 2:
        raise MeasError(f"{path}: needs vcm and at least one g_ column, has {header}")
    return nets


def end_against_op(run, finals, tolerances):
    """Largest gap between the transient's last values and the operating point.

    Returns (gap in volts, gap as a fraction of that net's band, net), the fraction
    being the larger of the two over the nets.
    """
    worst_band, worst = -1.0, None
    for net, final in finals.items():
        gap = abs(run[net][-1] - final)
        if gap / tolerances[net] > worst_band:
            worst_band, worst = gap / tolerances[net], net
    return abs(run[worst][-1] - finals[worst]), worst_band, worst


def release_figures(run, finals, release, temp):
    """M1 current movement after the preset opens and the output gates through the release."""
    time = run["scale"]
    move = max(abs(value_at(time, run[net], release) - finals[net]) for net in M1_GATES)
    print(f"m1_move_pct = {100 * current_change(move, temp):.4g}")
    # the same against the run's own end, which holds even where the operating point is off
    move = max(abs(value_at(time, run[net], release) - run[net][-1]) for net in M1_GATES)
    print(f"m1_move_end_pct = {100 * current_change(move, temp):.4g}")

    after = time >= release
    for net, side in zip(OUTPUT_GATES, "ab"):
        print(f"err{side}_release_v = {value_at(time, run[net], release):.5g}")
        print(f"err{side}_final_v = {finals[net]:.5g}")
    excursion = max(np.abs(run[net][after] - finals[net]).max() for net in OUTPUT_GATES)
    print(f"err_move_mv = {excursion * 1e3:.4g}")


def main(argv):
    if len(argv) < 2 or argv[1] not in ("wake", "startup"):
        raise MeasError("usage: settle_post wake|startup [folder]")
    name = argv[1]
    folder = Path(argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "."))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))

    converged_operating_points(folder)

    nets = judged_nets(folder / f"{name}.txt")
    for net in (*M1_GATES, *OUTPUT_GATES):
        if net not in nets:
            raise MeasError(f"{name}.txt: no column {net}")
    trigger = "en" if name == "wake" else "vdd"
    run = read_table(folder / f"{name}.txt", nets + [trigger, "wake", "ready"])
    # settled values taken at any other supply (a PWL source left at its first point) are void
    final = read_table(folder / f"{name}_final.txt", nets + ["supply"], min_rows=1)
    supply_set = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not abs(final["supply"][-1] - supply_set) <= 1e-3 * supply_set:
        raise MeasError(f"{name}_final.txt: operating point at {final['supply'][-1]:.4g} V, not at {supply_set} V")
    finals = {net: float(final[net][-1]) for net in nets}
    tolerances = {net: VCM_TOLERANCE if net == "vcm" else gate_tolerance(temp) for net in nets}

    time = run["scale"]
    supply = run[trigger].max()
    if name == "wake":
        start = rising_edge(time, run["en"], 0.5 * supply)
    else:
        start = 0.0
        # the supply counts as up once it is within 1% of its final value
        supply_up = rising_edge(time, run["vdd"], 0.99 * run["vdd"][-1])
        print(f"supply_up_us = {supply_up * 1e6:.4g}")

    # settling against the operating point
    seconds, worst = worst_settle(time, {net: run[net] for net in nets}, finals, tolerances, start)
    figure = "wake_us" if name == "wake" else "settle_us"
    print(f"vcm_op_v = {finals['vcm']:.4g}")
    dead = abs(finals["vcm"] - VCM_WORKING) > VCM_WORKING_BAND
    print(f"op_dead = {int(dead)}")
    if seconds is None or dead:
        # still outside at the end: the window length is a lower bound, printed as such
        print(f"{figure} = {(time[-1] - start) * 1e6:.4g}")
        print(f"{name}_settled = 0")
    else:
        print(f"{figure} = {seconds * 1e6:.4g}")
        print(f"{name}_settled = 1")
    print(f"{name}_worst_net = {nets.index(worst)}")

    # the same against the run's own last values, for a run whose operating point is dead
    ends = {net: float(run[net][-1]) for net in nets}
    seconds, _ = worst_settle(time, {net: run[net] for net in nets}, ends, tolerances, start)
    print(f"{figure.replace('_us', '_end_us')} = {seconds * 1e6:.4g}")

    gap, band, net = end_against_op(run, finals, tolerances)
    print(f"end_vs_op_mv = {gap * 1e3:.4g}")
    print(f"end_vs_op_band = {band:.4g}")
    print(f"end_vs_op_net = {nets.index(net)}")

    # the preset's release
    ready = rising_edge(time, run["ready"], 0.5 * supply, after=start)
    release = falling_edge(time, run["wake"], 0.5 * supply)
    if release <= ready:
        raise MeasError(f"WAKE fell at {release * 1e6:.4g} us, before READY rose at {ready * 1e6:.4g} us")
    print(f"ready_us = {(ready - start) * 1e6:.4g}")
    print(f"release_us = {(release - start) * 1e6:.4g}")
    print(f"hold_us = {(release - ready) * 1e6:.4g}")
    if name == "startup":
        print(f"release_after_supply_us = {(release - supply_up) * 1e6:.4g}")
    release_figures(run, finals, release, temp)
    return 0


if __name__ == "__main__":
    run_script(lambda: main(sys.argv), "settle_post")
