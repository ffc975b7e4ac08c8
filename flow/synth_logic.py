#!/usr/bin/env python3
"""Turn the Yosys JSON netlist of the self-test logic into a SPICE subckt of standard cells."""

import json
import re
import sys

SUBCKT = "selftest_cells"
PORTS = ["VDDL", "VSS", "clk", "rstn", "tm", "cmp", "inj_up", "inj_dn", "lvlsel", "sdo", "cmp_en"]


def cell_pins(spice_path):
    pins = {}
    with open(spice_path) as handle:
        for line in handle:
            match = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.IGNORECASE)
            if match:
                pins[match.group(1)] = match.group(2).split()
    return pins


def main(json_path, spice_path, out_path):
    netlist = json.load(open(json_path))
    module = netlist["modules"]["selftest"]
    pins = cell_pins(spice_path)

    # name every bit, ports by their own names
    names = {0: "VSS", 1: "VDDL", "0": "VSS", "1": "VDDL"}
    for port, info in module["ports"].items():
        bits = info["bits"]
        if len(bits) != 1:
            raise SystemExit(f"port {port} is not one bit wide")
        names[bits[0]] = port
    for net, info in module["netnames"].items():
        for index, bit in enumerate(info["bits"]):
            if bit not in names:
                suffix = f"_{index}" if len(info["bits"]) > 1 else ""
                names[bit] = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net) + suffix

    # two ports on one bit would need a buffer, which the synthesis never leaves out
    if len({names[module["ports"][port]["bits"][0]] for port in module["ports"]}) != len(module["ports"]):
        raise SystemExit("two ports share a net")
    missing = set(PORTS[2:]) - set(module["ports"])
    if missing:
        raise SystemExit(f"ports missing from the netlist: {sorted(missing)}")

    lines = [f"* {SUBCKT}: rtl/selftest.sv on sg13g2 standard cells, written by flow/synth_logic.sh",
             f".subckt {SUBCKT} {' '.join(PORTS)}"]
    for count, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            raise SystemExit(f"cell {kind} has no SPICE model")
        nodes = []
        for pin in pins[kind]:
            if pin == "VDD":
                nodes.append("VDDL")
            elif pin == "VSS":
                nodes.append("VSS")
            elif pin in cell["connections"]:
                nodes.append(names[cell["connections"][pin][0]])
            else:
                # unused outputs such as Q_N get a private net
                nodes.append(f"nc_{count}_{pin}")
        lines.append(f"x{count} {' '.join(nodes)} {kind}")
    lines.append(f".ends {SUBCKT}")

    with open(out_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"{len(module['cells'])} cells written to {out_path}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: synth_logic.py NETLIST.json STDCELL.spice OUT.sp")
    main(*sys.argv[1:])
