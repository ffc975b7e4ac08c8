"""Count of the adaptive bias's input devices that read the M1 gate of their own side."""

import sys
from pathlib import Path

from meas.cap_area import instance, logical_lines, subcircuits
from meas.table import MeasError

ROOT = Path(__file__).resolve().parents[1]
INPUTS = ("xm13a", "xm13b", "xm16a", "xm16b")
SAMPLER_NODES = {"a": "sna", "b": "snb"}


def cells(lines):
    """{name: (ports, [(where, tokens)])} of every .subckt, X cards only."""
    ports = {}
    for where, line in lines:
        tokens = line.split()
        if tokens[0].lower() == ".subckt":
            if len(tokens) < 2:
                raise MeasError(f"{where}: .subckt without a name")
            names = [token.lower() for token in tokens[2:] if "=" not in token]
            ports.setdefault(tokens[1].lower(), names)
    return {name: (ports[name], body) for name, body in subcircuits(lines).items()}


def nodes(tokens, where):
    """Node names of an X card, the subcircuit name and parameters left out."""
    names = [token.lower() for token in tokens[1:] if "=" not in token]
    if len(names) < 2:
        raise MeasError(f"{where}: instance {tokens[0]} has no nodes")
    return names[:-1]


def placed(found, parent, child):
    """{child port: parent net} of the one instance of child inside parent."""
    if parent not in found or child not in found:
        missing = parent if parent not in found else child
        raise MeasError(f"subcircuit {missing} not found in the netlist")
    hits = [(where, tokens) for where, tokens in found[parent][1]
            if instance(tokens, where)[0] == child]
    if len(hits) != 1:
        raise MeasError(f"{parent} places {child} {len(hits)} times, not once")
    where, tokens = hits[0]
    ports = found[child][0]
    names = nodes(tokens, where)
    if len(names) != len(ports):
        raise MeasError(f"{where}: {len(names)} nodes on {child}, which has {len(ports)} ports")
    return dict(zip(ports, names))


def device(found, cell, name):
    """(where, d, g, s, b) of a MOS X card by name."""
    for where, tokens in found[cell][1]:
        if tokens[0].lower() == name:
            names = nodes(tokens, where)
            if len(names) != 4:
                raise MeasError(f"{where}: {name} has {len(names)} nodes, not drain, gate, source, bulk")
            return (where, *names)
    raise MeasError(f"{cell} has no device {name}")


def m1_gates(found):
    """{side: gate net inside cmult} of the M1 devices whose source is that side's sampler node."""
    core = placed(found, "cmult", "cmult_core")
    gates = {}
    for side, sampler in SAMPLER_NODES.items():
        seen = set()
        for where, tokens in found["cmult_core"][1]:
            names = nodes(tokens, where)
            if instance(tokens, where)[0] == "sg13_lv_nmos" and len(names) == 4 and names[2] == sampler:
                seen.add(names[1])
        if len(seen) != 1:
            raise MeasError(f"cmult_core: {len(seen)} gate nets on the NMOS sourced at {sampler}, not one")
        gate = seen.pop()
        if gate not in core:
            raise MeasError(f"cmult_core: M1 gate {gate} of side {side} is not a port")
        gates[side] = core[gate]
    return gates


def adapt_inputs(found):
    """[(device, gate net inside cmult, side)] of the adaptive bias's input devices."""
    adapt = placed(found, "cmult", "cmult_adapt")
    read = []
    for name in INPUTS:
        where, _, gate, _, _ = device(found, "cmult_adapt", name)
        if gate not in adapt:
            raise MeasError(f"{where}: {name}'s gate {gate} is not a port of cmult_adapt")
        read.append((name, adapt[gate], name[-1]))
    return read


def main(argv):
    path = Path(argv[0]) if argv else ROOT / "circuits/cmult.sp"
    try:
        lines = []
        for part in ("cmult", "cmult_core", "cmult_adapt"):
            lines += logical_lines(path if part == "cmult" else path.parent / f"{part}.sp")
        found = cells(lines)
        gates = m1_gates(found)
        read = adapt_inputs(found)
    except MeasError as error:
        print(f"adapt_inputs: {error}", file=sys.stderr)
        return 1

    for name, net, side in read:
        print(f"{name} reads {net.upper()}, the M1 gate of side {side.upper()} is {gates[side].upper()}")
    print(f"adapt_m1_inputs = {sum(net == gates[side] for _, net, side in read)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
