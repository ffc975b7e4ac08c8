import numpy as np
import pytest

from meas import model_ac, zfit
from meas.selftest_cmd import run
from meas.table import MeasError

CASES = __import__("pathlib").Path(__file__).parent / "cases"

# a multiplier near the tt fit, in the units of zfit.model
KNOWN = {"cap": 198.0, "esr": 96.0, "conductance": 0.34, "cap_ac": 88.0, "log_fc": np.log10(0.73)}


def sweep(fstart=0.1, fstop=1e5, per_decade=20):
    decades = np.log10(fstop / fstart)
    return fstart * 10 ** (np.arange(int(decades * per_decade) + 1) / per_decade)


def known_circuit():
    freq = sweep()
    z = zfit.model([KNOWN[name] for name in ("cap", "esr", "conductance", "cap_ac", "log_fc")], freq)
    return freq, z


def known_ceq_10hz():
    wc = 2 * np.pi * 10 ** KNOWN["log_fc"]
    w = 2 * np.pi * 10.0
    return (KNOWN["cap"] - KNOWN["cap_ac"] * wc**2 / (w**2 + wc**2)) * 1e-12


def known_params(cb=2e-12):
    return model_ac.parameters({"ceq": KNOWN["cap"] * 1e-12, "esr": KNOWN["esr"] * 1e3,
                                "g": KNOWN["conductance"] * 1e-9, "cap_ac": KNOWN["cap_ac"] * 1e-12,
                                "corner_hz": 10 ** KNOWN["log_fc"]}, cb)


def run_model(tmp_path, params):
    osdi = model_ac.compile_model(model_ac.MODEL_SOURCE, tmp_path)
    run(model_ac.model_deck(osdi, params, tmp_path))
    return model_ac.impedance(tmp_path / "zmodel.txt")


def test_parameters_scale_by_cb():
    params = known_params(cb=1.8e-12)
    assert params["k"] == pytest.approx(110.0)
    assert params["k_ac"] == pytest.approx(88.0 / 1.8)
    assert params["plr"] == pytest.approx(1 / 0.34e-9)
    negative = model_ac.parameters({"ceq": 2e-10, "esr": 1e5, "g": -2e-10, "cap_ac": 0.0, "corner_hz": 1.0}, 2e-12)
    assert negative["plr"] == pytest.approx(-5e9)


def test_model_matches_a_known_impedance(tmp_path):
    circuit_freq, circuit_z = known_circuit()
    model_freq, model_z = run_model(tmp_path, known_params())
    assert zfit.ceq_at(model_freq, model_z, 10.0) == pytest.approx(known_ceq_10hz(), rel=1e-3)
    assert model_ac.ceq_error_pct(model_freq, model_z, circuit_freq, circuit_z) < 0.1
    assert np.allclose(model_z, circuit_z, rtol=1e-4)


@pytest.mark.parametrize("scale, expected", [(0.5, 50.0), (2.0, 100.0)])
def test_a_factor_of_two_in_k_shows_either_way(tmp_path, scale, expected):
    circuit_freq, circuit_z = known_circuit()
    params = known_params()
    params["k"] *= scale
    params["k_ac"] *= scale
    model_freq, model_z = run_model(tmp_path, params)
    assert model_ac.ceq_error_pct(model_freq, model_z, circuit_freq, circuit_z) == pytest.approx(expected, rel=1e-2)


def test_error_is_a_magnitude_in_both_orders():
    freq = sweep()
    small = 1.0 / (2j * np.pi * freq * 100e-12)
    large = 1.0 / (2j * np.pi * freq * 110e-12)
    assert model_ac.ceq_error_pct(freq, large, freq, small) == pytest.approx(10.0, rel=1e-3)
    assert model_ac.ceq_error_pct(freq, small, freq, large) == pytest.approx(100 / 11, rel=1e-3)


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasError):
        model_ac.impedance(tmp_path / "zmodel.txt")
    with pytest.raises(MeasError):
        model_ac.impedance(CASES / "zin_unparsable.txt")
    freq, z = known_circuit()
    with pytest.raises(MeasError):
        model_ac.ceq_error_pct(freq, z, *model_ac.impedance(CASES / "zin_garbled.txt"))
    with pytest.raises(MeasError):
        model_ac.ceq_error_pct(*model_ac.impedance(CASES / "zin_garbled.txt"), freq, z)
    with pytest.raises(MeasError):
        model_ac.parameters({"ceq": 2e-10, "esr": 1e5, "g": 1e-10, "cap_ac": 0.0}, 2e-12)
    with pytest.raises(MeasError):
        model_ac.parameters({"ceq": 2e-10, "esr": float("nan"), "g": 1e-10, "cap_ac": 0.0, "corner_hz": 1.0}, 2e-12)
    with pytest.raises(MeasError):
        model_ac.compile_model(tmp_path / "absent.va", tmp_path)
    params = known_params()
    del params["corner"]
    with pytest.raises(MeasError):
        model_ac.model_deck(tmp_path / "cmult.osdi", params, tmp_path)


def test_a_failed_model_run_fails(tmp_path):
    # no OSDI file behind the deck, so the model card is unknown
    with pytest.raises(MeasError):
        run(model_ac.model_deck(tmp_path / "absent.osdi", known_params(), tmp_path))


def test_negative_plr_keeps_its_sign(tmp_path):
    freq = sweep()
    params = [150.0, 50.0, -0.2, 30.0, 0.0]
    circuit_z = zfit.model(params, freq)
    model_freq, model_z = run_model(tmp_path, model_ac.parameters(
        {"ceq": 150e-12, "esr": 50e3, "g": -0.2e-9, "cap_ac": 30e-12, "corner_hz": 1.0}, 2e-12))
    assert np.allclose(model_z, circuit_z, rtol=1e-4)
    # the same element with the sign of PLR swapped must not match
    assert not np.allclose(model_z, zfit.model([150.0, 50.0, 0.2, 30.0, 0.0], freq), rtol=1e-2)


FILTER_DECK = """* tidmul model with both transconductors off, seen from its output pair
n1 0 0 outp outn filter
.model filter tidmul gm1=0 gm2=0 cb={cb} k={k} k_ac={k_ac} corner={corner} esr={esr} plr={plr}
iin outn outp dc 0 ac 1
.control
pre_osdi OSDI
op
ac dec 20 0.1 100k
let zre = real(v(outp)-v(outn))
let zim = imag(v(outp)-v(outn))
set wr_singlescale
set wr_vecnames
wrdata zfilter.txt zre zim
.endc
.end
"""


def test_filter_model_carries_the_same_multiplier(tmp_path):
    """tidmul.va repeats the multiplier's equations, so the two copies must agree."""
    params = known_params()
    osdi = model_ac.compile_model(model_ac.MODEL_SOURCE.with_name("tidmul.va"), tmp_path)
    settings = "\n".join(f".param {key}={value:.10g}" for key, value in params.items())
    text = FILTER_DECK.replace("OSDI", str(osdi)).replace("\n", "\n" + settings + "\n", 1)
    (tmp_path / "filter.sp").write_text(text)
    run(tmp_path / "filter.sp")
    _, filter_z = model_ac.impedance(tmp_path / "zfilter.txt")
    _, circuit_z = known_circuit()
    assert np.allclose(filter_z, circuit_z, rtol=1e-4)
