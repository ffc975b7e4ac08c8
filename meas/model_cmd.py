"""Command bench `model`: fit the multiplier at one corner, run its model, compare Ceq at 10 Hz."""

import os
from pathlib import Path

from meas import model_ac, zfit
from meas.selftest_cmd import deck, environment, run, spiceinit
from meas.table import MeasError, run_script
from meas.zfit_post import CAP_FACTOR, CB_NOMINAL


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    spiceinit(folder)

    cap = os.environ.get("SIGNOFF_CAP", "typ")
    if cap not in CAP_FACTOR:
        raise MeasError(f"unknown cap corner {cap!r}")
    cb = CB_NOMINAL * CAP_FACTOR[cap]

    # transistors
    run(deck("benches/cmult_ac.sp", env, "model_cmult_ac"))
    circuit_freq, circuit_z = model_ac.impedance(folder / "zin.txt")
    result = zfit.fit(circuit_freq, circuit_z, *model_ac.FIT_BAND_HZ)
    params = model_ac.parameters(result, cb)

    # model with the fitted parameters
    osdi = model_ac.compile_model(model_ac.MODEL_SOURCE, folder)
    run(model_ac.model_deck(osdi, params, folder))
    model_freq, model_z = model_ac.impedance(folder / "zmodel.txt")

    error = model_ac.ceq_error_pct(model_freq, model_z, circuit_freq, circuit_z)
    print(f"ceq_circuit_pf = {zfit.ceq_at(circuit_freq, circuit_z, model_ac.COMPARE_HZ) * 1e12:.4g}")
    print(f"ceq_model_pf = {zfit.ceq_at(model_freq, model_z, model_ac.COMPARE_HZ) * 1e12:.4g}")
    print(f"ceq_error_pct = {error:.3g}")
    print(f"k = {params['k']:.4g}")
    print(f"k_ac = {params['k_ac']:.4g}")
    print(f"corner_hz = {params['corner']:.4g}")
    print(f"esr_kohm = {params['esr'] * 1e-3:.4g}")
    # a negative parallel conductance prints as a negative PLR
    print(f"plr_gohm = {params['plr'] * 1e-9:.4g}")
    print(f"fit_error_pct = {result['worst_error'] * 100:.3g}")
    return 0


if __name__ == "__main__":
    run_script(main, "model")
