"""The multiplier model against the transistors: parameters from the fit, model deck, Ceq error."""

import re
import subprocess
from pathlib import Path

import numpy as np

from meas import zfit
from meas.table import MeasError, read_table

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "models" / "cmult.va"
MODEL_BODY = ROOT / "benches" / "model_ac.sp"

# fitted band, as in the multiplier's ac bench
FIT_BAND_HZ = (2.0, 1e3)
COMPARE_HZ = 10.0

# a parallel conductance this small is an open circuit to the model
PLR_OPEN_OHM = 1e30


def parameters(result, cb):
    """Model parameters in SI units from a zfit.fit result and the corner's Cb."""
    if not cb > 0:
        raise MeasError(f"Cb of {cb!r} F is not positive")
    names = ("ceq", "esr", "g", "cap_ac", "corner_hz")
    missing = [name for name in names if name not in result]
    if missing:
        raise MeasError(f"fit result lacks {', '.join(missing)}")
    values = {name: float(result[name]) for name in names}
    if not all(np.isfinite(list(values.values()))):
        raise MeasError(f"fit result holds non-finite values: {values}")
    if not (values["ceq"] > 0 and values["esr"] > 0 and values["corner_hz"] > 0 and values["cap_ac"] >= 0):
        raise MeasError(f"fit result is not a passive capacitor model: {values}")
    plr = 1.0 / values["g"] if values["g"] != 0 else PLR_OPEN_OHM
    return {"cb": cb, "k": values["ceq"] / cb, "k_ac": values["cap_ac"] / cb,
            "corner": values["corner_hz"], "esr": values["esr"], "plr": plr}


def compile_model(source, folder):
    """Compile a Verilog-A file with OpenVAF into folder and return the OSDI path."""
    source, folder = Path(source), Path(folder)
    if not source.is_file():
        raise MeasError(f"{source}: model source missing")
    target = folder / f"{source.stem}.osdi"
    try:
        result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasError("openvaf is not on PATH") from None
    if result.returncode != 0 or not target.is_file():
        (folder / f"{source.stem}.openvaf.log").write_text(result.stdout + result.stderr)
        raise MeasError(f"openvaf failed on {source.name}, see {source.stem}.openvaf.log")
    return target


def model_deck(osdi, params, folder, name="model_ac", output="zmodel.txt"):
    """The model's ac deck with its parameters set; returns the deck path."""
    expected = {"cb", "k", "k_ac", "corner", "esr", "plr"}
    if set(params) != expected:
        raise MeasError(f"model parameters {sorted(params)} differ from {sorted(expected)}")
    body = MODEL_BODY.read_text().splitlines()
    settings = [f".param {key}={value:.10g}" for key, value in params.items()]
    text = "\n".join([body[0], *settings, *body[1:]]) + "\n"
    text = text.replace("$OSDI", str(Path(osdi).resolve())).replace("$OUTPUT", output)
    if re.search(r"\$[A-Z]", text):
        raise MeasError(f"{MODEL_BODY.name}: unreplaced placeholder in the model deck")
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return path


def impedance(path):
    table = read_table(path, ["zre", "zim"])
    return table["scale"], table["zre"] + 1j * table["zim"]


def ceq_error_pct(model_freq, model_z, circuit_freq, circuit_z, f0=COMPARE_HZ):
    """Magnitude of the model's Ceq error at f0 against the circuit's, in percent."""
    circuit = zfit.ceq_at(circuit_freq, circuit_z, f0)
    if not circuit > 0:
        raise MeasError(f"the circuit's Ceq at {f0:g} Hz is not positive ({circuit:g} F)")
    model = zfit.ceq_at(model_freq, model_z, f0)
    return abs(model - circuit) / circuit * 100.0
