"""MIM capacitor area under one subcircuit of a SPICE netlist, against a plain capacitor.

Run as the command bench `cmult_area`: it reads the netlist that signoff hands over
(SIGNOFF_NETLIST) and the parents that the benches include, and prints the cap_cmim
area of the multiplier beside the area of one plain 200 pF cap_cmim.
"""

import os
import re
import sys
from pathlib import Path

from meas.table import MeasError

ROOT = Path(__file__).resolve().parents[1]

CMIM_F_PER_UM2 = 1.5e-15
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
    """{name: [(where, instance tokens)]} for every .subckt, instances of X and C cards only."""
    bodies, current = {}, None
    for where, line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasError(f"{where}: .subckt inside .subckt {current}")
            current = tokens[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            if current is None:
                raise MeasError(f"{where}: .ends with no .subckt")
            current = None
        elif current is not None and keyword[0] == "x":
            bodies[current].append((where, tokens))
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
    return area


def plain_area_um2(farads):
    """Area of one cap_cmim of the given capacitance, in um^2."""
    return farads / CMIM_F_PER_UM2


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    top = argv[0] if argv else "cmult"
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise MeasError("not run under signoff: SIGNOFF_NETLIST unset")

    # the parents are included by the decks, not listed as cells
    lines = logical_lines(netlist) + logical_lines(ROOT / "circuits" / "tidmul.sp")
    area = cmim_area_um2(subcircuits(lines), top)
    plain = plain_area_um2(PLAIN_F)
    print(f"cmim_area_um2 = {area:.1f}")
    print(f"plain_200pf_area_um2 = {plain:.1f}")
    print(f"area_ratio_pct = {100 * area / plain:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasError as error:
        print(f"cap_area: {error}", file=sys.stderr)
        sys.exit(1)
