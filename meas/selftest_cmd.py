"""Command bench `selftest`: the ac fit and the test-mode count at one corner and sample.

signoff runs this once per corner and sample with SIGNOFF_HEADER (models, temperature,
seed) and SIGNOFF_NETLIST (the extracted core) set. We build the decks from the bench
bodies in benches/ and the other leaves' schematics, run them in SIGNOFF_DIR and compare
Ceq from the count with Ceq from the impedance fit at 10 Hz.
"""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from meas import selftest_budget, zfit
from meas.count import ceq_from_counts, decode_frame, error_pct, ramp_ceq, sample_on_edges
from meas.table import MeasError, finite_float, read_table, run_script

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "tidmul.toml"
COSIM = "build/logic/selftest_cosim.vvp"
LVLA_SOURCE_OHM = 500.0
TRAN_END_S = 700e-6
TM_RISE_S = 20e-6
TRAN_LINE = "tran 0.5u 700u 0 0.1u"
DECISIONS = ROOT / "benches" / "selftest_decisions"
# CMP against OUTP at the decision edge, outside this band
DECISION_MARGIN_V = 1e-3

# Failures that ngspice reports without a non-zero exit
LOG_FAILURES = {
    r"simulation\(s\) aborted": "the simulation was aborted",
    r"^\s*Error": "ngspice reported an error",
    r"Transient op started": "the operating point converged only by the transient fallback",
    r"XSPICE time is behind vtime": "the logic co-simulation lost step with the analog time",
    r"Unable to open input file|mismatched XSPICE/co-simulator": "the logic co-simulation did not load its design",
}


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasError(f"not run under signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {pdk / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def absolute_include(line, folder):
    """An .include line of a bench body with its relative path made absolute."""
    found = re.match(r"(\s*\.include\s+)(\S+)\s*$", line, re.IGNORECASE)
    if not found or found.group(2).startswith(("/", "$ROOT/")):
        return line
    return f"{found.group(1)}{(folder / found.group(2)).resolve()}"


def defined_subckts(netlist):
    """Names of the subcircuits that a netlist defines, lower case, following its includes."""
    if not netlist.is_file():
        raise MeasError(f"{netlist}: netlist missing")
    names = set()
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
        elif len(words) == 2 and words[0].lower() == ".include":
            names |= defined_subckts(netlist.parent / words[1])
    return names


def missing_leaves(netlist, config=CONFIG):
    """Schematics of the library's cells that the netlist does not define.

    signoff hands a command bench the netlist of its own cell only (the extracted core), so the
    other leaves come from their schematics, as in the deck benches where no layout exists.
    """
    try:
        library = tomllib.loads(config.read_text())["library"]
        cells, pattern = library["cells"], library["schematic"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise MeasError(f"{config}: no [library] cells and schematic ({error})") from None
    defined = defined_subckts(netlist)
    paths = [ROOT / pattern.format(cell=cell) for cell in cells if cell.lower() not in defined]
    for path in paths:
        if not path.is_file():
            raise MeasError(f"{path}: schematic missing")
    return paths


def deck(body_path, env, name, extra=(), control=None, tran_end_us=None):
    """The bench body with its own includes replaced by signoff's header and netlist.

    With control given, the body's .control block is replaced by it. With tran_end_us given,
    the transient ends there instead of at TRAN_END_S.
    """
    body = (ROOT / body_path).read_text().splitlines()
    if tran_end_us is not None:
        if sum(line.strip() == TRAN_LINE for line in body) != 1:
            raise MeasError(f"{body_path}: expected the line {TRAN_LINE!r} once")
        body = [line.replace("700u", f"{tran_end_us:g}u") if line.strip() == TRAN_LINE else line
                for line in body]
    title, rest = body[0], body[1:]
    # The body's own netlist includes point into circuits/ from benches/; they become absolute.
    # Project files named through $ROOT stay as they are.
    rest = [absolute_include(line, (ROOT / body_path).parent) for line in rest]
    if control is not None:
        starts = [i for i, line in enumerate(rest) if line.strip().lower() == ".control"]
        if len(starts) != 1:
            raise MeasError(f"{body_path}: expected one .control block")
        rest = rest[: starts[0]] + control.splitlines() + [".end"]
    leaves = [f".include {path}" for path in missing_leaves(Path(env["SIGNOFF_NETLIST"]))]
    text = "\n".join([title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
                      *leaves, f".param vdd={env['SIGNOFF_VDD']}", *extra, *rest]) + "\n"
    folder = Path(env["SIGNOFF_DIR"])
    if f"$ROOT/{COSIM}" in text:
        text = text.replace(f"$ROOT/{COSIM}", local_cosim(folder))
    path = folder / f"{name}.sp"
    path.write_text(text.replace("$ROOT", str(ROOT)))
    return path


def local_cosim(folder):
    """The logic's Icarus image, copied into the run folder, by the name a deck gives it.

    ngspice lowercases the d_cosim model line, sim_args included, so an absolute path with a
    capital letter in it (a temporary folder, say) names a file that isn't there.
    """
    source = ROOT / COSIM
    if not source.is_file():
        raise MeasError(f"{source}: no logic image, run make logic")
    shutil.copyfile(source, Path(folder) / source.name)
    return source.name


def run(path, allow_fallback=False):
    """ngspice in batch on one deck. Every deck ends by count (an operating point, an ac sweep, or a
    transient bounded by simulated time and accepted time points), so there is no wall-clock limit."""
    folder = path.parent
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{path.stem}.log").write_text(log)
    if result.returncode != 0:
        errors = re.findall(r"Timestep too small[^\n]*|Error: [^\n]*", log.replace("\0", ""))
        reason = f" ({errors[0].strip()[:160]})" if errors else ""
        raise MeasError(f"{path.name}: ngspice exited with {result.returncode}{reason}, see {path.stem}.log")
    for pattern, meaning in LOG_FAILURES.items():
        if allow_fallback and pattern == r"Transient op started":
            continue
        if re.search(pattern, log, re.MULTILINE):
            raise MeasError(f"{path.name}: {meaning}, see {path.stem}.log")
    return log, time.monotonic() - started


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def echoed(log, name):
    """A number the deck echoed as `name = value`."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise MeasError(f"{name}: printed {len(found)} times, expected once")
    try:
        return float(found[0])
    except ValueError:
        raise MeasError(f"{name}: unreadable value {found[0]!r}") from None


def check_tran_end(log, times, frame_seen):
    """Fail with the reason when the transient ended on one of its count limits before the frame."""
    points = echoed(log, "tran_points")
    limit = echoed(log, "tran_point_limit")
    if points >= limit:
        raise MeasError(f"the transient reached its limit of {limit:.0f} accepted time points at "
                        f"{times[-1] * 1e6:.1f} us, before the SDO frame")
    if not frame_seen:
        raise MeasError(f"no SDO frame by {times[-1] * 1e6:.1f} us of simulated time "
                        f"(end {TRAN_END_S * 1e6:.0f} us)")


def nodesets(log, skip):
    """.nodeset lines for every circuit node of an operating point printed with `print all`."""
    lines = []
    for name, value in re.findall(r"^(\S+) = (\S+)$", log, re.MULTILINE):
        if "#" in name or name in skip:
            continue
        finite_float(value, f"operating point, {name}")
        lines.append(f".nodeset v({name})={value}")
    if len(lines) < 100:
        raise MeasError(f"operating point: only {len(lines)} node voltages printed")
    return lines


def cut_length():
    """Length of a budget cut from TM rising in us (`signoff sim ... --at cut_us=60`), or None."""
    text = os.environ.get("SIGNOFF_CUT_US")
    if text is None:
        return None
    try:
        length = float(text)
    except ValueError:
        raise MeasError(f"SIGNOFF_CUT_US={text!r} is not a number") from None
    if not 0 < length < TRAN_END_S * 1e6 - TM_RISE_S * 1e6:
        raise MeasError(f"SIGNOFF_CUT_US={text!r} is outside the transient")
    return length


def budget(log, wave, vdd):
    """Cost figures of the transient from `rusage all`, and CMP against OUTP clock by clock."""
    usage = selftest_budget.rusage(log)
    edges = selftest_budget.rising_edges(wave["scale"], wave["clk"], vdd / 2)
    print(f"tran_clocks = {edges.size}")
    print(f"tran_rejected = {usage['rejected']:.0f}")
    print(f"tran_iterations = {usage['iterations']:.0f}")
    print(f"points_per_clock = {usage['tried'] / edges.size:.1f}")
    print(f"iterations_per_point = {usage['iterations'] / usage['tried']:.2f}")
    print(f"rejected_pct = {100 * usage['rejected'] / usage['tried']:.1f}")
    for part, points in selftest_budget.points_per_part(wave["scale"], edges).items():
        print(f"accepted_{part.replace(' ', '_')} = {points:.1f}")

    bits = selftest_budget.decisions(wave["scale"], wave["cmp"], edges, vdd / 2)
    enabled = selftest_budget.clocked(wave["scale"], wave["cmpen"], edges, vdd / 2)
    print(f"gated_clocks = {enabled.count(False)}")
    wrong = selftest_budget.wrong_decisions(wave["scale"], wave["outp"], wave["cmpref"], edges, bits,
                                            DECISION_MARGIN_V, enabled)
    print(f"cmp_wrong_decisions = {len(wrong)}")
    for index, difference in wrong:
        print(f"note: CMP at clock {index} disagrees with OUTP {difference * 1e3:+.2f} mV from its level",
              file=sys.stderr)
    return bits, enabled


def compare_with_reference(bits, corner, enabled=None):
    """Clocks at which the decisions differ from the corner's reference run.

    The references predate the comparator's enable, so clocks at which this run's comparator was
    stopped are not compared.
    """
    path = DECISIONS / f"{corner}.txt"
    if not path.is_file():
        raise MeasError(f"no reference decisions for {corner} ({path}); "
                        "this run's are in decisions.txt")
    reference = selftest_budget.read_decisions(path.read_text())
    differ = selftest_budget.compare_decisions(reference, bits, enabled)
    shared = min(len(reference), len(bits))
    if enabled is not None:
        shared -= enabled[:shared].count(False)
    print(f"decisions_compared = {shared}")
    print(f"decisions_changed = {len(differ)}")
    if differ:
        print(f"note: decisions differ from {path.name} at clocks {differ}", file=sys.stderr)
    print(f"cmp_changes = {' '.join(map(str, selftest_budget.change_clocks(bits)))}", file=sys.stderr)


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    spiceinit(folder)
    vdd = float(env["SIGNOFF_VDD"])
    cut_us = cut_length()

    # `signoff sim ... --at lvla_ohm=25500` raises the LVLA source resistance for the reversal-step case
    try:
        lvla_ohm = float(os.environ.get("SIGNOFF_LVLA_OHM", LVLA_SOURCE_OHM))
    except ValueError:
        raise MeasError(f"SIGNOFF_LVLA_OHM={os.environ['SIGNOFF_LVLA_OHM']!r} is not a number") from None
    params = [f".param rlvla={lvla_ohm:g}"]

    # ac fit of the multiplier alone
    if cut_us is None:
        run(deck("benches/cmult_ac.sp", env, "selftest_ac"))
        table = read_table(folder / "zin.txt", ["zre", "zim"])
        ceq_ac = zfit.ceq_at(table["scale"], table["zre"] + 1j * table["zim"], 10.0)

    # Normal-mode operating point of the filter bench, handed to the transient as nodesets.
    # The test-mode deck's own operating point, with the bench shunt at 1 mV, failed every
    # stepping method and fell back to the pseudo-transient. The filter bench's converges by gmin
    # stepping, and from its node voltages the transient's operating point converges by Newton.
    # A budget cut gives no figure of the row, so it also runs from a fallen-back point (ss_1v08_0c).
    op_log, _ = run(deck("benches/filter.sp", env, "selftest_op", control=".control\nop\nprint all\n.endc"),
                    allow_fallback=cut_us is not None)
    if cut_us is not None:
        print(f"op_fallback = {int('Transient op started' in op_log)}")
    # the latch takes its state from RSTN, and the shunt nodes differ between the benches
    skip = {"xdut.xcomp.a", "xdut.xcomp.b", "shp", "shn", "inp", "inn"}
    (folder / "selftest_nodeset.inc").write_text("\n".join(nodesets(op_log, skip)) + "\n")

    # test mode on the whole circuit, logic in Icarus through d_cosim
    end_us = None if cut_us is None else TM_RISE_S * 1e6 + cut_us
    cpu_before = child_cpu_seconds()
    tran_log, seconds = run(deck("benches/selftest_tran.sp", env, "selftest_tran",
                                 [*params, f".include {folder / 'selftest_nodeset.inc'}"], tran_end_us=end_us),
                            allow_fallback=cut_us is not None)
    cpu_seconds = child_cpu_seconds() - cpu_before
    if cut_us is not None:
        print(f"tran_op_fallback = {int('Transient op started' in tran_log)}")
    wave = read_table(folder / "selftest.txt",
                      ["clk", "sdo", "outp", "injup", "injdn", "lvlsel", "cmp", "cmpref", "cmpen"], min_rows=100)
    print(f"tran_s = {seconds:.0f}")
    print(f"tran_cpu_s = {cpu_seconds:.0f}")
    print(f"tran_points = {echoed(tran_log, 'tran_points'):.0f}")
    bits, enabled = budget(tran_log, wave, vdd)
    (folder / "decisions.txt").write_text("\n".join(map(str, bits)) + "\n")
    if cut_us is not None:
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise MeasError("SIGNOFF_CORNER unset, so the reference decisions can't be chosen")
        compare_with_reference(bits, corner, enabled)
        return 0

    check_tran_end(tran_log, wave["scale"], bool((wave["sdo"] > vdd / 2).any()))
    total = decode_frame(sample_on_edges(wave["scale"], wave["clk"], wave["sdo"], vdd / 2, edge="falling"))
    print(f"count_sum = {total}")

    # Ceq seen by each ramp between the levels, to tell a node fault from a count fault
    for name, drive, sign in (("up", wave["injup"], 1), ("down", wave["injdn"], -1)):
        ceq = ramp_ceq(wave["scale"], wave["outp"], drive > vdd / 2, 0.41, 0.49, sign)
        print(f"ramp_{name}_ceq_pf = {ceq * 1e12:.4g}")

    ceq_count = ceq_from_counts(total)
    print(f"ceq_count_pf = {ceq_count * 1e12:.4g}")
    print(f"ceq_ac_pf = {ceq_ac * 1e12:.4g}")
    print(f"ceq_error_pct = {error_pct(ceq_count, ceq_ac):.3g}")
    return 0


if __name__ == "__main__":
    run_script(main, "selftest")
