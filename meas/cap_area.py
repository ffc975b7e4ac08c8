"""Area of the multiplier: its cap_cmim against one plain 200 pF, and the drawn core's size and wiring."""

import os
import re
import sys
from pathlib import Path

from meas.table import MeasError

ROOT = Path(__file__).resolve().parents[1]

CMIM_F_PER_UM2 = 1.5e-15
KIT_DEVICES = ("sg13_", "rhigh", "rppd", "rsil", "cap_", "npn13", "pnpmpa", "dantenna", "dpantenna")
PLAIN_F = 200e-12
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.IGNORECASE)


def value(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasError(f"{where}: unparsable value {text!r}")
    number, suffix = match.groups()
    return float(number) * (SUFFIX[suffix.lower()] if suffix else 1.0)


def logical_lines(path, seen=None):
    """Lines of a netlist with continuations joined and comments dropped, includes followed."""
    path = Path(path)
    seen = set() if seen is None else seen
    if not path.is_file():
        raise MeasError(f"{path}: netlist not found")
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())

    joined = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = re.split(r"\s[;$]|^[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise MeasError(f"{path}:{number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line.lstrip()[1:])
        else:
            joined.append((f"{path}:{number}", line.strip()))

    lines = []
    for where, line in joined:
        include = re.match(r"\.include\s+[\"']?([^\"'\s]+)", line, re.IGNORECASE)
        if include:
            lines += logical_lines(path.parent / include.group(1), seen)
        else:
            lines.append((where, line))
    return lines


def subcircuits(lines):
    """{name: [(where, instance tokens)]} for every .subckt, X cards only.

    The first definition of a name wins, so an extracted cell read ahead of the schematics
    replaces its schematic.
    """
    bodies, current, body = {}, None, None
    for where, line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasError(f"{where}: .subckt inside .subckt {current}")
            current = tokens[1].lower()
            body = [] if current in bodies else bodies.setdefault(current, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasError(f"{where}: .ends with no .subckt")
            current = None
        elif current is not None and keyword[0] == "x":
            body.append((where, tokens))
    if current is not None:
        raise MeasError(f".subckt {current} has no .ends")
    return bodies


def instance(tokens, where):
    """(subcircuit name, parameters) of an X card."""
    params = {}
    names = []
    for token in tokens[1:]:
        if "=" in token:
            key, text = token.split("=", 1)
            params[key.lower()] = text
        else:
            names.append(token)
    if not names:
        raise MeasError(f"{where}: instance {tokens[0]} names no subcircuit")
    return names[-1].lower(), params


def cmim_area_um2(bodies, top, stack=()):
    """Summed w*l of every cap_cmim under top, in um^2, through the whole hierarchy."""
    top = top.lower()
    if top not in bodies:
        raise MeasError(f"subcircuit {top} not found in the netlist")
    if top in stack:
        raise MeasError(f"subcircuit {top} instantiates itself")

    area = 0.0
    for where, tokens in bodies[top]:
        name, params = instance(tokens, where)
        count = value(params.get("m", "1"), where)
        if name == "cap_cmim":
            if "w" not in params or "l" not in params:
                raise MeasError(f"{where}: cap_cmim without w and l")
            area += count * value(params["w"], where) * value(params["l"], where) * 1e12
        elif name in bodies:
            area += count * cmim_area_um2(bodies, name, stack + (top,))
        elif not name.startswith(KIT_DEVICES):
            raise MeasError(f"{where}: subcircuit {name} not found in the netlist")
    return area


def plain_area_um2(farads):
    """Area of one cap_cmim of the given capacitance, in um^2."""
    return farads / CMIM_F_PER_UM2


def net_capacitance(lines, top, nets):
    """{net: farads} summed over the C cards of subcircuit top that touch each net."""
    top = top.lower()
    totals = {net: 0.0 for net in nets}
    inside = found = False
    count = 0
    for where, line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == top:
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword[0] == "c":
            if len(tokens) < 4:
                raise MeasError(f"{where}: capacitor {tokens[0]} needs two nodes and a value")
            farads = value(tokens[3], where)
            count += 1
            for net in set(tokens[1:3]):
                if net in totals:
                    totals[net] += farads
    if not found:
        raise MeasError(f"subcircuit {top} not found in the netlist")
    if count == 0:
        raise MeasError(f"subcircuit {top} holds no wiring capacitance: not an extracted netlist")
    return totals


def layout_area_um2(path, top):
    """Bounding-box area of a GDS cell, in um^2."""
    from meas.kit_rules import load

    _, cell = load(path, top)
    if cell.bbox().empty():
        raise MeasError(f"{path}: no drawn cell {top!r}")
    box = cell.dbbox()
    return box.width() * box.height()


CORE_NETS = ["XA", "XB", "SNA", "SNB", "SC", "SOA", "SOB", "VG1A", "VG1B"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        raise MeasError("usage: python -m meas.cap_area TOP CORE CORE.gds")
    top, core, gds = argv
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasError("not run under signoff: SIGNOFF_NETLIST unset")

    # signoff hands over the drawn core alone; the other leaves and the parents come from
    # their schematics, whose drawn capacitor sizes are the same
    lines = logical_lines(netlist)
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        lines += logical_lines(path)
    area = cmim_area_um2(subcircuits(lines), top)
    plain = plain_area_um2(PLAIN_F)
    wiring = net_capacitance(lines, core, CORE_NETS)
    print(f"cmim_area_um2 = {area:.1f}")
    print(f"plain_200pf_area_um2 = {plain:.1f}")
    print(f"area_ratio_pct = {100 * area / plain:.2f}")
    print(f"core_area_um2 = {layout_area_um2(gds, core):.1f}")
    for net in CORE_NETS:
        print(f"{net.lower()}_wiring_ff = {wiring[net] * 1e15:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasError as error:
        print(f"cap_area: {error}", file=sys.stderr)
        sys.exit(1)
