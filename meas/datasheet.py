"""Datasheet of Tidmul and its plots, from a sign-off folder and the filter model."""

import argparse
import csv
import datetime
import json
import math
import re
import statistics
import subprocess
import tomllib
from pathlib import Path

import numpy

from meas.table import FALLBACK, MeasError, finite_float, read_table, run_script

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "meas/datasheet.py"
LIMITS = ROOT / "signoff" / "tidmul.limits.toml"
CONFIG = ROOT / "signoff" / "tidmul.toml"
PENDING = ROOT / "signoff" / "pending"
TOP = ROOT / "circuits" / "tidmul.sp"
MODEL_DECK = ROOT / "benches" / "model_filter.sp"
MODEL_OSDI = ROOT / "build" / "models" / "tidmul.osdi"

NO_FIGURE = "no figure"
NOT_RUN = "not run"
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
LOGS = ("run.log", "post.log", "command.log")

# plots: 600 x 400 px
FIGURE_SIZE = (6.0, 4.0)
DPI = 100
MAX_POINTS = 1500
PLOTS = ("step", "bode", "zin", "wake", "thd")

PINS = [
    ("VDD, VSS", "supply", "1.08 to 1.32 V", "one supply for the whole IP"),
    ("INP, INN", "input", "0 to 100 mV common mode, ±20 mV differential", "shunt sense"),
    ("OUTP, OUTN", "output", "0.45 V common mode, ±100 mV differential", "filter output, the multiplied node"),
    ("IBIAS", "input", "100 nA into the IP", "bias reference, opened in power-down"),
    ("EN", "input", "CMOS", "high is active, low is power-down"),
    ("TM", "input", "CMOS", "test mode"),
    ("CLK", "input", "CMOS, 2 MHz", "tester clock, idle low outside test mode"),
    ("SDO", "output", "CMOS", "serial count, MSB first"),
    ("LVLA, LVLB", "input", "LVLB − LVLA = 100 mV around 0.45 V, at most 500 Ω", "levels for the test mode"),
]

LOGIC_PORTS = [
    ("VDDL", "the test logic's supply, switched by a header that is on while EN and TM are high"),
    ("RSTN", "reset of the test logic"),
    ("CMP", "comparator decision, into the logic"),
    ("INJ_UP, INJ_DN", "test current into or out of OUTP, from the logic"),
    ("LVLSEL", "comparator level select (LVLA or LVLB), from the logic"),
    ("SDOL", "the logic's serial output, clamped onto SDO"),
    ("CMPEN", "comparator enable, from the logic, low in the states that ignore CMP"),
]

# signoff's netlist column: "configured" is the extracted core in the whole circuit, "layout" a block run alone
SOURCES = {"schematic": "schematic", "layout": "extracted core", "configured": "extracted core",
           "run log": "schematic, from the run logs of a row that is not complete"}
BENCH_SOURCES = {"logic": "RTL simulation", "flow": "test logic layout (stock flow)"}

DESCRIPTION = """\
Tidmul is a first-order gm-C low-pass filter on IHP SG13G2 for the voltage across a low-side
current-sense shunt. It has a DC gain of 5 and a 100 Hz corner. The input transconductor Gm1
(630 nS) drives the output pair OUTP/OUTN and the feedback transconductor Gm2 (126 nS) closes the
loop, so the gain is Gm1/Gm2 and the pole sits at Gm2/(2π·Ceq). The 200 pF of Ceq is a 2 pF
cap_cmim multiplied a hundredfold by a fully differential capacitance multiplier across the
output pair. The IP runs in subthreshold from one supply of 1.08 to 1.32 V and takes a 100 nA
reference at IBIAS.
"""

MODES = [
    ("Normal", "high", "low", "the filter runs with its output common mode at 0.45 V, and the test logic is unpowered"),
    ("Power-down", "low", "any", "IBIAS is opened, every bias gate is parked at its rail, OUTP and OUTN are shorted together and the test logic is unpowered"),
    ("Wake-up", "rising", "low", "WAKE presets the multiplier's quasi-floating gates and shorts OUTP to OUTN until the bias is ready and for a fixed hold after"),
    ("Test mode", "high", "high", "the transconductors leave the node, OUTN is held at LVLA and the multiplier is timed by a 200 nA test current, and the count leaves on SDO"),
]

MODES_TEXT = """\
In normal operation EN is high and TM low. Pulling EN low powers the IP down.
On EN rising (and at power-on and on TM falling) WAKE closes a preset switch across every
pseudo-resistor of the multiplier's error amplifier and shorts OUTP to OUTN, so the node stands
still when the presets open. WAKE falls once READY shows every bias mirror near its final
current and a fixed hold of about 620 µs has let the shunt devices settle, about 650 µs after EN
at tt. The output then settles from zero on the filter's own time constant. The wake-up row
covers EN raised with the supply up. After power-on with EN high the output at zero input
settles the same way (0.06 mV at tt without mismatch, 10 ms after a 50 µs supply ramp, from
wake_offset at b2f9a65 with its EN source tied high), but the
start-up row, which judges the bias gates and the common mode, is not met (Open rows).

In test mode (TM high, CLK running) the multiplier is measured on the chip. OUTN is clamped to
LVLA, and the logic sinks and sources 200 nA at OUTP and counts the clocks OUTP takes between LVLA
and LVLB on both ramps. Ceq = Itest·(Nup + Ndown)/(2·fclk·ΔV), so a count of about 400 is
200 pF at 2 MHz and 100 mV. The sum is shifted out on SDO, MSB first. A sum that reaches 1023, or
a crossing that never comes or was already passed when the logic armed, is a fault code.
"""


RESULT_NOTES = """\
The CMFB phase margins of `cmfb_pm` are the stand-in's: the cmfb_loop bench loads OUTP and OUTN
with a 200 pF capacitor and 1.5 pF to ground on each side in place of the multiplier. The row
under it, `cmfb_pm_whole`, gives the margins with the multiplier in place: the cmfb_whole bench
breaks the loop at VCMC in the whole circuit, with the multiplier, inject and comparator on the
outputs. It is not measured at ss_1v08_0c, because the whole circuit has no operating point at
that corner. The DC gain at ss_1v08_0c fails. The filter bench gives no
figure there, but the wake_offset bench, which wakes the whole filter and steps it by ±20 mV,
runs through and reads a full-scale step gain of 3.678 against the 4.5 limit (`signoff sim
signoff/tidmul.toml wake_offset --corner ss_1v08_0c` at b2f9a65, without mismatch).
"""


# sign-off tables

def read_toml(path, what):
    """The table of a TOML file; WHAT names the file in errors."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: {what} missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasError(f"{path}: unreadable {what} ({error})") from None


def read_limits(path=LIMITS):
    """(corner names, rows) from the locked limits file, rows in file order."""
    data = read_toml(path, "limits file")
    corners = [corner["name"] for corner in data.get("corner", [])]
    rows = data.get("spec", [])
    if not corners or not rows:
        raise MeasError(f"{path}: no [[corner]] or no [[spec]] entries")
    for row in rows:
        row.setdefault("corners", corners)
    return corners, rows


# The project's own rows that a reader needs beside a locked row: the locked row's bench and what
# the project row adds to it.
# The third entry is what the project row's cell says at a corner where it does not run.
BESIDE = {
    "cmfb_pm": ("cmfb_loop bench, 200 pF and 1.5 pF a side standing in for the multiplier", "cmfb_pm_whole",
                "not run: no operating point"),
}


def read_project_rows(path=CONFIG, names=None):
    """{name: row} of the [[spec]] rows of the project's configuration, the BESIDE rows by default."""
    names = [entry[1] for entry in BESIDE.values()] if names is None else names
    data = read_toml(path, "configuration")
    found = {row.get("name"): row for row in data.get("spec", [])}
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasError(f"{path}: no [[spec]] row {', '.join(missing)}")
    return {name: dict(found[name]) for name in names}


def with_beside(rows, project, corners, beside=None):
    """The locked rows with each BESIDE row's bench named and its project row placed under it."""
    beside = BESIDE if beside is None else beside
    out = []
    for row in rows:
        if row["name"] not in beside:
            out.append(row)
            continue
        bench, name, absent = beside[row["name"]]
        if name not in project:
            raise MeasError(f"project row {name} missing, which stands beside {row['name']}")
        out.append({**row, "about": f"{row.get('about', row['name'])}, on the {bench}"})
        extra = {**project[name], "absent": absent}
        extra.setdefault("corners", corners)
        out.append(extra)
    return out


def parse_where(where, corners):
    """(corner, sample or None, other conditions) from a values.csv 'where' such as 'tt sample 3'."""
    head = re.split(r"[\s,]+", where.strip(), maxsplit=1)
    if head[0] not in corners:
        raise MeasError(f"unknown corner in where {where!r}")
    rest = head[1] if len(head) > 1 else ""
    sample = re.search(r"\bsample (\d+)\b", rest)
    rest = re.sub(r"\bsample \d+\b", "", rest).strip(" ,")
    return head[0], int(sample.group(1)) if sample else None, rest


def read_values(path, corners):
    """Every row value of a spec/values.csv as dicts with row, corner, sample, conditions, value, unit, netlist."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no values table (is this a finished sign-off folder?)")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None or tuple(header) != VALUE_COLUMNS:
            raise MeasError(f"{path}: header {header} is not {','.join(VALUE_COLUMNS)}")
        values = []
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(VALUE_COLUMNS):
                raise MeasError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUE_COLUMNS)}")
            name, where, text, unit, netlist = fields
            value = finite_float(text, f"{path}:{number}")
            if not name:
                raise MeasError(f"{path}:{number}: empty row name")
            corner, sample, conditions = parse_where(where, corners)
            values.append({"row": name, "corner": corner, "sample": sample, "conditions": conditions,
                           "value": value, "unit": unit, "netlist": netlist})
    if not values:
        raise MeasError(f"{path}: holds no figure")
    return values


def values_from_runs(folder, rows, corners, values):
    """Figures of rows that values.csv leaves out, read from each run's own logs.

    signoff writes a row to values.csv only when every run of it gave a value, so a row with one
    failed corner loses the figures of the corners that did run.
    """
    listed = {entry["row"] for entry in values}
    found = []
    for row in rows:
        if row["name"] in listed:
            continue
        bench, name = row["figure"].split(".", 1)
        for corner, sample, path in run_folders(folder, bench, corners):
            figures = run_figures(path)
            # a fallen-back operating point is wherever the ramp stopped, so its figures are not defined
            if name in figures and corner in row["corners"] and not fell_back(path):
                found.append({"row": row["name"], "corner": corner, "sample": sample, "conditions": "",
                              "value": figures[name][0], "unit": row.get("unit", ""), "netlist": "run log"})
    return found


def read_report(folder):
    """report.json of a sign-off run, or None when the folder comes from signoff sim."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        return None
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasError(f"{path}: unreadable report ({error})") from None
    if not isinstance(report, dict) or "verdict" not in report:
        raise MeasError(f"{path}: no verdict in the report")
    return report


def read_pending(path=PENDING, name="tidmul"):
    """({spec row: (state, reason)}, [(key, text)] of the other open items) from signoff/pending."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: pending list missing")
    rows, others = {}, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise MeasError(f"{path}:{number}: a row needs a key and a reason")
        key, text = parts
        match = re.fullmatch(rf"{re.escape(name)}:spec:(\w+)", key)
        if match:
            state, _, reason = text.partition(":")
            rows[match.group(1)] = (state.strip(), reason.strip())
        else:
            others.append((key, text.strip()))
    return rows, others


def top_ports(path=TOP, name="tidmul"):
    """Port names of the top .subckt, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: top netlist missing")
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise MeasError(f"{path}: no .subckt {name}")
    return [port.upper() for port in match.group(1).split() if "=" not in port]


def check_pins(ports):
    """The pin tables must name exactly the top cell's ports, so a renamed pin stops the page."""
    listed = [pin.strip() for names, *_ in PINS + LOGIC_PORTS for pin in names.split(",")]
    missing = sorted(set(ports) - set(listed))
    stale = sorted(set(listed) - set(ports))
    if missing or stale:
        raise MeasError(f"pin tables out of date with the top cell: not listed {missing}, not ports {stale}")


# run folders

def run_figures(folder):
    """{name: [values]} of every 'name = number' line in a run folder's logs."""
    logs = [Path(folder) / log for log in LOGS]
    return figures_in("\n".join(log.read_text(errors="replace") for log in logs if log.is_file()))


def figures_in(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def run_folders(folder, bench, corners):
    """[(corner, sample, path)] of a bench's run folders under FOLDER/spec/BENCH."""
    found = []
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        return found
    for path in sorted(base.iterdir()):
        if not path.is_dir():
            continue
        corner = next((name for name in sorted(corners, key=len, reverse=True)
                       if path.name == name or path.name.startswith(name + "_")), None)
        if corner is None:
            continue
        sample = re.search(r"_sample_(\d+)$", path.name)
        found.append((corner, int(sample.group(1)) if sample else None, path))
    return sorted(found, key=lambda run: (corners.index(run[0]), run[1] or 0, run[2].name))


def collect(folders, bench, names, corners):
    """[(corner, sample, figures, folder)] of a bench's runs over several folders, first value of each name."""
    found = []
    for folder in folders:
        for corner, sample, path in run_folders(folder, bench, corners):
            figures = run_figures(path)
            found.append((corner, sample, {name: figures[name][0] for name in names if name in figures}, path))
    return found


# formatting

def number(value):
    """Four significant digits, without an exponent from 0.001 to a million."""
    if value == 0 or not 1e-3 <= abs(value) < 1e6:
        return f"{value:.4g}"
    decimals = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}".rstrip("0").rstrip(".") if decimals else f"{value:.0f}"


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    raise MeasError(f"row {row['name']} has neither min nor max")


def within(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def cell_text(row, values):
    """One results cell: a value, or a range over samples, marked where it misses."""
    if not values:
        return NO_FIGURE
    numbers = [entry["value"] for entry in values]
    samples = [entry for entry in values if entry["sample"] is not None]
    text = number(numbers[0]) if len(numbers) == 1 else f"{number(min(numbers))} to {number(max(numbers))}"
    if samples:
        text += f" ({len(samples)} samples)"
    conditions = sorted({entry["conditions"] for entry in values if entry["conditions"]})
    if conditions:
        text += f" at {', '.join(conditions)}"
    if not all(within(row, value) for value in numbers):
        text += ", missed"
    return text


def source_text(row, values):
    if not values:
        return NO_FIGURE
    bench = row["figure"].split(".")[0]
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    netlists = sorted({SOURCES.get(entry["netlist"], entry["netlist"]) for entry in values})
    netlist = " and ".join(netlists)
    if bench == "model":
        return f"model against {netlist}"
    return netlist


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", r"\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# model deck

def run_model_deck(folder, deck=MODEL_DECK, osdi=MODEL_OSDI):
    """Run a copy of the filter model deck that also writes its Bode sweep; returns (figures, bode table)."""
    deck, osdi, folder = Path(deck), Path(osdi).resolve(), Path(folder).resolve()
    if not deck.is_file():
        raise MeasError(f"{deck}: model deck missing")
    if not osdi.is_file():
        raise MeasError(f"{osdi}: compiled model missing (make build/models/tidmul.osdi)")
    folder.mkdir(parents=True, exist_ok=True)
    bode = folder / "bode.txt"
    bode.unlink(missing_ok=True)

    lines, found = [], {"pre_osdi": False, "let gain =": False}
    for line in deck.read_text().splitlines():
        if line.strip().startswith("pre_osdi"):
            line, found["pre_osdi"] = f"pre_osdi {osdi}", True
        lines.append(line)
        if line.strip().startswith("let gain ="):
            lines += ["let phase_deg = 180/PI*cph(v(outp)-v(outn))", "set wr_singlescale", "set wr_vecnames",
                      f"wrdata {bode} gain phase_deg"]
            found["let gain ="] = True
    if not all(found.values()):
        raise MeasError(f"{deck}: no {' or '.join(repr(key) for key, seen in found.items() if not seen)} line to hook the sweep onto")
    copy = folder / "model_filter.sp"
    copy.write_text("\n".join(lines) + "\n")

    try:
        result = subprocess.run(["ngspice", "-b", str(copy)], capture_output=True, text=True, cwd=folder)
    except FileNotFoundError:
        raise MeasError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / "model_filter.log").write_text(output)
    # a failed meas keeps its old value without an error exit, so the log is searched too
    if result.returncode != 0 or re.search(r"error|failed", output, re.IGNORECASE):
        raise MeasError(f"model deck failed, see {folder / 'model_filter.log'}")
    figures = {name: values[-1] for name, values in figures_in(output).items()}
    return figures, read_table(bode, ["gain", "phase_deg"], min_rows=50)


def deck_parameters(deck=MODEL_DECK):
    """The .param line of the model deck (the multiplier fit it uses)."""
    match = re.search(r"^\.param\s+(.*)$", Path(deck).read_text(), re.MULTILINE)
    return match.group(1).strip() if match else ""


# plots

def thin(*columns):
    step = max(1, len(columns[0]) // MAX_POINTS)
    return [column[::step] for column in columns]


def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True, squeeze=False)
    return pyplot, figure, [axis for (axis,) in axes]


def save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(figure)


def plot_step(runs, path):
    pyplot, figure, (axis,) = new_figure()
    for corner, table_ in runs:
        time, vin, vout = thin(table_["scale"], table_["vin"], table_["vout"])
        axis.plot(time * 1e3, vout * 1e3, label=f"output, {corner}")
    axis.plot(time * 1e3, vin * 1e3, "k--", label="input")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("differential voltage (mV)")
    axis.set_title("Filter step, schematic")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(pyplot, figure, path)


def plot_bode(bode, path):
    pyplot, figure, (magnitude, phase) = new_figure(2)
    frequency = bode["scale"]
    magnitude.semilogx(frequency, 20 * numpy.log10(bode["gain"]))
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_title("Filter model, multiplier fit at tt")
    phase.semilogx(frequency, bode["phase_deg"])
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    save(pyplot, figure, path)


def plot_zin(runs, path):
    pyplot, figure, (magnitude, phase) = new_figure(2)
    for corner, table_ in runs:
        z = table_["zre"] + 1j * table_["zim"]
        magnitude.loglog(table_["scale"], numpy.abs(z), label=corner)
        phase.semilogx(table_["scale"], numpy.degrees(numpy.angle(z)), label=corner)
    magnitude.set_ylabel("|Zin| (Ω)")
    magnitude.set_title("Multiplier input impedance, schematic")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.axhline(-80, color="k", linestyle=":", linewidth=0.8)
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize=8)
    save(pyplot, figure, path)


def plot_wake(runs, path):
    pyplot, figure, (control, nodes) = new_figure(2)
    for index, (corner, table_) in enumerate(runs):
        color = f"C{index}"
        time, en, wake, ready, vcm, m1 = thin(table_["scale"], table_["en"], table_["wake"], table_["ready"],
                                              table_["vcm"], table_["g_m1a"])
        first = index == 0
        control.plot(time * 1e6, en, color=color, label="EN" if first else None)
        control.plot(time * 1e6, wake, color=color, linestyle="--", label="WAKE" if first else None)
        control.plot(time * 1e6, ready, color=color, linestyle=":", label="READY" if first else None)
        nodes.plot(time * 1e6, vcm, color=color, label=f"output common mode, {corner}")
        nodes.plot(time * 1e6, m1, color=color, linestyle="--", label="M1A gate" if first else None)
    control.set_ylabel("V")
    control.set_title("Wake-up from power-down, schematic")
    nodes.set_ylabel("V")
    nodes.set_xlabel("time (µs)")
    for axis in (control, nodes):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    save(pyplot, figure, path)


def plot_thd(points, path):
    pyplot, figure, (axis,) = new_figure()
    for corner in sorted({corner for corner, _, _ in points}):
        chosen = sorted((amplitude, value) for where, amplitude, value in points if where == corner)
        axis.plot([amplitude for amplitude, _ in chosen], [value for _, value in chosen], "o-", label=corner)
    axis.set_xlabel("node amplitude (mV peak differential)")
    axis.set_ylabel("THD (%)")
    axis.set_title("THD at 100 Hz, schematic")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(pyplot, figure, path)


# page

def run_label(report, label, commit=None):
    """A run named by its commit and command, never by the folder it ran in."""
    if label:
        return label
    if commit is None:
        commit = head_commit()
    command = "signoff run signoff/tidmul.toml" if report else "signoff sim signoff/tidmul.toml"
    return f"`{command}` of commit {commit}"


def head_commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise MeasError("no commit to name the run by (git rev-parse failed); give LABEL")
    return result.stdout.strip()


def results_section(rows, corners, values, pending):
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " | Source | Run |",
             "|" + "---|" * (len(corners) + 5)]
    for row in rows:
        chosen = [entry for entry in values if entry["row"] == row["name"]]
        cells = []
        for corner in corners:
            if corner not in row["corners"]:
                cells.append(row.get("absent", "not specified"))
            else:
                cells.append(cell_text(row, [entry for entry in chosen if entry["corner"] == corner]))
        name = row["about"] if "about" in row else row["name"]
        name = f"{name} (`{row['name']}`" + (", stretch)" if row.get("stretch") else ")")
        if row["name"] in pending:
            name += " *"
        lines.append("| " + " | ".join([name.replace("|", r"\|"), limit_text(row), row.get("unit", ""), *cells,
                                         source_text(row, chosen), "R1" if chosen else ""]) + " |")
    return "\n".join(lines)


def fell_back(folder):
    """ngspice reached an operating point of the run only through its transient fallback."""
    return any(FALLBACK in log.read_text(errors="replace") for log in Path(folder).glob("*.log"))


FULL_SCALE_MV = 100.0


def wake_offset_section(folders, corners):
    """Output at zero input and step gain of every wake_offset run, with the largest output."""
    found = collect(folders, "wake_offset", ["out_zero_mv", "step_gain"], corners)
    if not found:
        return f"Offset after wake-up: {NOT_RUN}."
    lines = []
    for corner, sample, figures, path in found:
        where = corner if sample is None else f"{corner} sample {sample}"
        cells = [number(figures[name]) if name in figures else f"{NO_FIGURE} (the run stopped)"
                 for name in ("out_zero_mv", "step_gain")]
        lines.append([where, *cells])
    text = table(["Run", "Output at zero input, 10 ms after EN (mV)", "Full-scale step gain"], lines)

    samples = [(figures["out_zero_mv"], corner, sample) for corner, sample, figures, _ in found
               if sample is not None and "out_zero_mv" in figures]
    if not samples:
        return text
    worst = max(samples, key=lambda entry: abs(entry[0]))
    outside = sum(abs(value) > FULL_SCALE_MV for value, _, _ in samples)
    summary = (f"The largest output at zero input is {number(worst[0])} mV ({worst[1]} sample {worst[2]}). ")
    if outside:
        summary += (f"On {outside} of {len(samples)} samples the output at zero input leaves the ±100 mV full "
                    "scale after a wake-up, which fails the row.")
    else:
        summary += f"All {len(samples)} samples stay inside the ±100 mV full scale."
    return text + "\n\n" + summary


def area_section(folders, corners):
    names = ["cmim_area_um2", "plain_200pf_area_um2", "area_ratio_pct"]
    found = collect(folders, "cmult_area", names, corners)
    if not found:
        return f"Capacitor area: {NOT_RUN}."
    figures = found[0][2]
    cells = [number(figures[name]) if name in figures else NO_FIGURE for name in names]
    return table(["cap_cmim area of the multiplier (µm²)", "One plain 200 pF cap_cmim (µm²)", "Ratio (%)"], [cells])


def finished_runs(folder, bench, corners, name, columns, figure, min_rows=8):
    """[(corner, table)] of a bench's nominal runs that printed their figure.

    A run that stopped can leave a cut table behind, so runs without the figure are left out, and
    so are runs whose operating point fell back to the transient solver.
    """
    return [(corner, read_table(path / name, columns, min_rows=min_rows))
            for corner, sample, path in run_folders(folder, bench, corners)
            if sample is None and (path / name).is_file() and figure in run_figures(path) and not fell_back(path)]


def build(folder, out, extras=(), label=None, deck=MODEL_DECK, osdi=MODEL_OSDI, work=None):
    folder, out = Path(folder), Path(out)
    if not folder.is_dir():
        raise MeasError(f"{folder}: no sign-off folder")
    corners, rows = read_limits()
    rows = with_beside(rows, read_project_rows(), corners)
    values = read_values(folder / "spec" / "values.csv", corners)
    values += values_from_runs(folder, rows, corners, values)
    if not (folder / "spec" / "table.md").is_file():
        raise MeasError(f"{folder / 'spec' / 'table.md'}: no spec table (is this a finished sign-off folder?)")
    report = read_report(folder)
    pending, others = read_pending()
    check_pins(top_ports())
    out.mkdir(parents=True, exist_ok=True)
    # a plot left from an earlier run would stand beside a page that says it was not made
    for name in PLOTS:
        (out / f"{name}.png").unlink(missing_ok=True)
    work = Path(work) if work else ROOT / "build" / "datasheet"
    label = run_label(report, label)
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    made_by = f"Made by {GENERATOR} (`make datasheet`) on {today}"
    folders = [folder, *map(Path, extras)]

    # model
    model, bode = run_model_deck(work, deck, osdi)
    plot_bode(bode, out / "bode.png")

    # plots from the run folders
    plots = []
    steps = finished_runs(folder, "filter", corners, "filter.txt", ["vin", "vout"], "gain", min_rows=50)
    if steps:
        plot_step(steps, out / "step.png")
        plots.append(("Filter step", "step.png", f"from spec/filter/CORNER/filter.txt of R1 at {', '.join(c for c, _ in steps)}"))
    else:
        plots.append(("Filter step", None, "no filter.txt in the sign-off folder"))
    plots.append(("Filter model Bode plot", "bode.png", f"from {shown(deck)} with the tt multiplier fit (R2)"))

    zins = finished_runs(folder, "cmult_ac", corners, "zin.txt", ["zre", "zim"], "ceq_10hz_pf")
    if zins:
        plot_zin(zins, out / "zin.png")
        plots.append(("Multiplier input impedance", "zin.png", f"from spec/cmult_ac/CORNER/zin.txt of R1 at {', '.join(c for c, _ in zins)}"))
    else:
        plots.append(("Multiplier input impedance", None, "no zin.txt in the sign-off folder"))

    wakes = finished_runs(folder, "wake", corners, "wake.txt", ["en", "vcm", "g_m1a", "wake", "ready"], "wake_us")
    if wakes:
        plot_wake(wakes, out / "wake.png")
        plots.append(("Wake-up", "wake.png", f"from spec/wake/CORNER/wake.txt of R1 at {', '.join(c for c, _ in wakes)}"))
    else:
        plots.append(("Wake-up", None, "no wake.txt in the sign-off folder (the wake bench did not run or did not finish)"))

    thd = collect(folders, "thd", ["amplitude_mv", "thd_pct"], corners)
    points = [(corner, figures["amplitude_mv"], figures["thd_pct"]) for corner, sample, figures, _ in thd
              if sample is None and {"amplitude_mv", "thd_pct"} <= figures.keys()]
    swept = [corner for corner in corners if len({amplitude for where, amplitude, _ in points if where == corner}) >= 2]
    if swept:
        plot_thd(points, out / "thd.png")
        plots.append(("THD against amplitude", "thd.png", "from the thd runs' post.log"))
    else:
        plots.append(("THD against amplitude", None, f"{NOT_RUN}, as the thd bench ran at most one amplitude a corner"))

    # page
    page = ["# Tidmul datasheet", "", DESCRIPTION.replace("\n", " ").strip(), ""]
    page += ["## Pins", "", table(["Pin", "Direction", "Level", "Use"], PINS), ""]
    page += ["The test logic sits inside the IP. Its interface to the analog part comes out of the top cell as the following nets, which are not pins of the IP.", ""]
    page += [table(["Net", "Use"], LOGIC_PORTS), ""]
    page += ["## Modes", "", table(["Mode", "EN", "TM", "State"], MODES), ""]
    for paragraph in MODES_TEXT.strip().split("\n\n"):
        page += [paragraph.replace("\n", " "), ""]

    page += ["## Results", ""]
    page += ["The Source column says whether a figure was simulated on the schematic, on the extracted multiplier core "
             "(the other blocks as schematic) or on the Verilog-A model, and the Run column names its run.", ""]
    runs = [["R1", label, verdict_text(report)],
            ["R2", f"{shown(deck)} run by `make datasheet` on {today}", "no verdict, the model deck has no limits"]]
    if extras:
        runs.append(["R3", "`signoff sim signoff/cmult.toml cmult_area` at the commit of R1",
                     "no verdict, this run is not a sign-off"])
    page += [table(["Run", "What", "Verdict"], runs), ""]
    page += ["Rows marked * are open in the sign-off and are described under Open rows. A range is the least and greatest "
             "value over the mismatch samples, and \"missed\" marks a value outside the limit.", ""]
    page += [results_section(rows, corners, values, pending), ""]
    page += [RESULT_NOTES.replace("\n", " ").strip(), ""]

    page += ["### Filter model", ""]
    page += [f"The Verilog-A model of the whole filter (Gm1 = 630 nS, Gm2 = 126 nS) with the multiplier fitted at tt ({deck_parameters(deck)}). Source: model, run R2.", ""]
    names = [("gain", "DC gain", ""), ("fc_hz", "Corner frequency (−3 dB)", "Hz"), ("gain_1khz", "Gain at 1 kHz", ""),
             ("step_gain", "Step gain after 30 ms", ""), ("rise_ms", "10 to 90 % rise", "ms"), ("tau_ms", "Time constant", "ms")]
    page += [table(["Figure", "Value", "Unit"], [[text, number(model[key]) if key in model else NO_FIGURE, unit]
                                                for key, text, unit in names]), ""]

    page += ["### Offset after wake-up", ""]
    page += ["The filter is woken from power-down on the kit's mismatch samples at tt, with its inputs at zero until "
             "10 ms after EN and then at +20 and −20 mV (bench `wake_offset`, rows `wake_zero` and `wake_gain`, run R1). "
             "This is the offset a user sees. The `offset` bench's DC operating points start Newton at the nominal "
             "working point, which is not where a mismatch sample goes from power-down, so they are not given here.", ""]
    page += [wake_offset_section([folder], corners), ""]
    page += ["### Capacitor area", ""]
    page += [f"The cap_cmim area in the multiplier's netlist (bench `cmult_area`), from run R3{'' if extras else ', which was not given'}.", ""]
    page += [area_section(extras, corners), ""]

    page += ["## Open rows", ""]
    page += ["These rows of the specification are not met yet, as the sign-off's pending list states them.", ""]
    open_rows = [[f"`{name}`", state, reason] for name, (state, reason) in pending.items()]
    page += [table(["Row", "State", "Where it stands"], open_rows) if open_rows else "None.", ""]
    if others:
        page += ["Other open items of the sign-off:", "", table(["Item", "State"], [[f"`{key}`", text] for key, text in others]), ""]

    page += ["## Plots", ""]
    for title, name, note in plots:
        if name:
            page += [f"### {title}", "", f"![{title}]({name})", "", f"{made_by}, {note}.", ""]
        else:
            page += [f"### {title}", "", f"No plot: {note}.", ""]

    (out / "datasheet.md").write_text("\n".join(page).rstrip() + "\n")
    return out / "datasheet.md"


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def verdict_text(report):
    if report is None:
        return "no report.json, so these are signoff sim figures with no verdict"
    spec = report.get("checks", {}).get("spec", {}).get("status")
    text = f"SIGNOFF {report['verdict']}"
    return text + (f", spec check {spec}" if spec else ", spec check not run")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build doc/datasheet/datasheet.md and its plots.")
    parser.add_argument("folder", nargs="?", default="build/signoff/tidmul", help="finished sign-off folder")
    parser.add_argument("--extra", action="append", default=[], metavar="DIR",
                        help="signoff sim folder with the cmult_area run (repeatable)")
    parser.add_argument("--label", help='name of the sign-off run, such as "CI run of <commit>"')
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet"), help="output folder")
    parser.add_argument("--osdi", default=str(MODEL_OSDI), help="compiled filter model")
    args = parser.parse_args(argv)
    path = build(args.folder, args.out, args.extra, args.label, MODEL_DECK, args.osdi)
    print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    run_script(main, "datasheet")
