import numpy as np
import pytest

from meas import zfit
from meas.table import MeasError, read_table

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def network(freq, ceq, esr, plr):
    return esr + 1.0 / (1.0 / plr + 2j * np.pi * freq * ceq)


def sweep(fstart=0.1, fstop=1e5, per_decade=20):
    decades = np.log10(fstop / fstart)
    return fstart * 10 ** (np.arange(int(decades * per_decade) + 1) / per_decade)


@pytest.mark.parametrize("ceq, esr, plr", [
    (200e-12, 10e3, 2e9),
    (160e-12, 50e3, 600e6),
    (240e-12, 1e3, 50e9),
])
def test_fit_recovers_known_rc_network(ceq, esr, plr):
    freq = sweep()
    result = zfit.fit(freq, network(freq, ceq, esr, plr))
    assert result["ceq"] == pytest.approx(ceq, rel=1e-4)
    assert result["plr"] == pytest.approx(plr, rel=1e-3)
    assert result["esr"] == pytest.approx(esr, rel=2e-2)


def test_ceq_at_10hz_is_the_parallel_capacitance():
    freq = sweep()
    z = network(freq, 200e-12, 10e3, 1e9)
    assert zfit.ceq_at(freq, z, 10.0) == pytest.approx(200e-12, rel=1e-3)
    # a factor of two must show
    assert zfit.ceq_at(freq, network(freq, 100e-12, 10e3, 1e9), 10.0) == pytest.approx(100e-12, rel=1e-3)


def test_phase_lag_is_positive_and_picks_the_worst_end():
    freq = sweep()
    # PLR-limited at 10 Hz: lag = atan(w*C*R)
    low = network(freq, 200e-12, 1.0, 600e6)
    expected_low = np.degrees(np.arctan(2 * np.pi * 10 * 200e-12 * 600e6))
    assert zfit.phase_lag_min(freq, low, 10, 1e3) == pytest.approx(expected_low, abs=0.05)
    # ESR-limited at 1 kHz: lag = atan(1/(w*C*ESR))
    high = network(freq, 200e-12, 200e3, 1e15)
    expected_high = np.degrees(np.arctan(1 / (2 * np.pi * 1e3 * 200e-12 * 200e3)))
    assert zfit.phase_lag_min(freq, high, 10, 1e3) == pytest.approx(expected_high, abs=0.05)
    # an inductive-looking sweep must read as a negative lag, not a large one
    assert zfit.phase_lag_min(freq, np.conj(low), 10, 1e3) < 0


def test_garbled_sweep_fails():
    freq = sweep()
    z = network(freq, 200e-12, 10e3, 2e9)
    swapped = freq.copy()
    swapped[[30, 31]] = swapped[[31, 30]]
    with pytest.raises(MeasError):
        zfit.fit(swapped, z)
    with pytest.raises(MeasError):
        zfit.fit(freq, np.where(np.arange(freq.size) == 40, np.nan, z))


def test_truncated_sweep_fails():
    freq = sweep()
    z = network(freq, 200e-12, 10e3, 2e9)
    keep = freq < 300
    with pytest.raises(MeasError):
        zfit.fit(freq[keep], z[keep])
    with pytest.raises(MeasError):
        zfit.fit(freq[::40], z[::40])


def test_resistive_sweep_is_not_fitted_as_a_capacitor():
    freq = sweep()
    with pytest.raises(MeasError):
        zfit.fit(freq, np.full(freq.size, 1e6 + 0j))


def test_garbled_file_fails(tmp_path):
    table = read_table(CASES / "zin_garbled.txt", ["zre", "zim"])
    with pytest.raises(MeasError):
        zfit.fit(table["scale"], table["zre"] + 1j * table["zim"], 1.0, 5.0)
    with pytest.raises(MeasError):
        read_table(CASES / "zin_unparsable.txt", ["zre", "zim"])
    with pytest.raises(MeasError):
        read_table(tmp_path / "absent.txt", ["zre", "zim"])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasError):
        read_table(tmp_path / "empty.txt", ["zre", "zim"])
    (tmp_path / "wrong.txt").write_text(" frequency a b\n" + " 1 2 3\n" * 10)
    with pytest.raises(MeasError):
        read_table(tmp_path / "wrong.txt", ["zre", "zim"])


def test_post_script_prints_figures(tmp_path, monkeypatch, capsys):
    from meas import zfit_post

    freq = sweep()
    z = network(freq, 196e-12, 10e3, 2e9)
    rows = "\n".join(f" {f:.8e} {v.real:.8e} {v.imag:.8e}" for f, v in zip(freq, z))
    (tmp_path / "zin.txt").write_text(" frequency zre zim\n" + rows + "\n")
    monkeypatch.setenv("SIGNOFF_CAP", "wcs")
    assert zfit_post.main(["zfit_post", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ceq_10hz_pf"]) == pytest.approx(196, rel=1e-3)
    assert float(printed["k"]) == pytest.approx(196 / 2.2, rel=1e-3)
    assert float(printed["esr_kohm"]) == pytest.approx(10, rel=2e-2)
    assert float(printed["plr_gohm"]) == pytest.approx(2, rel=1e-3)


def coupled(freq, cap, cap_ac, corner, esr, conductance):
    s = 2j * np.pi * freq
    wc = 2 * np.pi * corner
    return esr + 1.0 / (conductance + s * cap - s * cap_ac * wc / (s + wc))


def test_fit_recovers_an_ac_coupled_part_and_its_corner():
    freq = sweep()
    z = coupled(freq, 210e-12, 170e-12, 2.0, 80e3, 0.5e-9)
    result = zfit.fit(freq, z)
    assert result["ceq"] == pytest.approx(210e-12, rel=1e-3)
    assert result["cap_ac"] == pytest.approx(170e-12, rel=1e-3)
    assert result["corner_hz"] == pytest.approx(2.0, rel=1e-3)
    assert result["esr"] == pytest.approx(80e3, rel=1e-2)
    # a corner twice as high must read twice as high
    assert zfit.fit(freq, coupled(freq, 210e-12, 170e-12, 4.0, 80e3, 0.5e-9))["corner_hz"] == pytest.approx(4.0, rel=1e-3)


def test_negative_parallel_conductance_reads_as_negative_plr():
    freq = sweep()
    result = zfit.fit(freq, coupled(freq, 200e-12, 0.0, 1.0, 10e3, -0.5e-9))
    assert result["plr"] == pytest.approx(-2e9, rel=1e-2)
    assert zfit.fit(freq, coupled(freq, 200e-12, 0.0, 1.0, 10e3, 0.5e-9))["plr"] == pytest.approx(2e9, rel=1e-2)


def test_fit_outside_its_bound_fails():
    freq = sweep()
    # a series inductance of 50 H, which the model has no term for
    z = network(freq, 200e-12, 10e3, 2e9) + 2j * np.pi * freq * 50.0
    with pytest.raises(MeasError, match="misses the sweep"):
        zfit.fit(freq, z)


def test_coupling_gap_reads_the_ac_coupled_loss_at_10hz():
    freq = sweep()
    # Ceq(10 Hz) = 30 pF + 170 pF / (1 + (fc/10)^2)
    z = coupled(freq, 200e-12, 170e-12, 2.0, 0.0, 0.0)
    assert zfit.coupling_gap(freq, z) == pytest.approx(170 * 0.04 / 1.04 / 200, rel=2e-2)
    # a corner twice as high loses about four times as much
    assert zfit.coupling_gap(freq, coupled(freq, 200e-12, 170e-12, 4.0, 0.0, 0.0)) == pytest.approx(
        170 * 0.16 / 1.16 / 200, rel=2e-2)
    # a node that gains capacitance at 10 Hz reads negative
    assert zfit.coupling_gap(freq, coupled(freq, 200e-12, -20e-12, 20.0, 0.0, 0.0)) < 0


def test_coupling_gap_fails_on_a_negative_capacitance():
    freq = sweep()
    with pytest.raises(MeasError):
        zfit.coupling_gap(freq, -network(freq, 200e-12, 0.0, 1e12))
