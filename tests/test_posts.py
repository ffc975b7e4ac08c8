import numpy as np
import pytest

from meas import filter_post, settle_post, thd_post, zfit_post
from meas.table import MeasError


def write(path, names, columns):
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    path.write_text(" " + " ".join(names) + "\n" + rows + "\n")


@pytest.fixture(autouse=True)
def simulator_log(tmp_path):
    """The deck's log as the settle post expects it, with every operating point converged."""
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def figures(capsys):
    return {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_missing_outputs_fail(tmp_path):
    with pytest.raises(MeasError):
        zfit_post.main(["zfit_post", str(tmp_path)])
    with pytest.raises(MeasError):
        thd_post.main(["thd_post", str(tmp_path)])
    with pytest.raises(MeasError):
        settle_post.main(["settle_post", "wake", str(tmp_path)])
    with pytest.raises(MeasError):
        settle_post.main(["settle_post", "nonsense", str(tmp_path)])


def test_thd_post(tmp_path, capsys):
    time = np.linspace(0, 60e-3, 30001)
    vd = 0.1 * np.sin(2 * np.pi * 100 * time) + 0.004 * np.sin(2 * np.pi * 300 * time)
    write(tmp_path / "thd.txt", ["time", "vd"], [time, vd])
    assert thd_post.main(["thd_post", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert printed["thd_pct"] == pytest.approx(4.0, rel=1e-2)
    assert printed["amplitude_mv"] == pytest.approx(100, rel=1e-3)


def wake_waves(time, release=0.5e-3, m1_tau=100e-6):
    """EN at 0.1 ms, READY at 0.15 ms, WAKE low from `release`, M1 gates settling from EN."""
    en = np.where(time >= 0.1e-3, 1.2, 0.0)
    ready = np.where(time >= 0.15e-3, 1.2, 0.0)
    wake = np.where((time >= 0.1e-3) & (time < release), 1.2, 0.0)
    after = np.clip(time - 0.1e-3, 0, None)
    vcm = 0.45 - 0.2 * np.exp(-after / 50e-6) * (time >= 0.1e-3)
    m1 = 0.22 - 0.1 * np.exp(-after / m1_tau) * (time >= 0.1e-3)
    out = 0.19 + 0.02 * np.exp(-after / 20e-6) * (time >= 0.1e-3)
    return en, ready, wake, vcm, m1, out


WAKE_NAMES = ["time", "en", "vcm", "g_m1a", "g_m1b", "g_m5a", "g_m5b", "wake", "ready"]
FINAL_NAMES = ["index", "supply", "vcm", "g_m1a", "g_m1b", "g_m5a", "g_m5b"]


def test_wake_post_takes_the_slower_net(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    time = np.linspace(0, 2e-3, 20001)
    en, ready, wake, vcm, m1, out = wake_waves(time, m1_tau=200e-6)
    write(tmp_path / "wake.txt", WAKE_NAMES, [time, en, vcm, m1, m1, out, out, wake, ready])
    write(tmp_path / "wake_final.txt", FINAL_NAMES, [[0], [1.2], [0.45], [0.22], [0.22], [0.19], [0.19]])
    assert settle_post.main(["settle_post", "wake", str(tmp_path)]) == 0
    printed = figures(capsys)
    band = 1.4 * 8.617333e-5 * 300.15 * np.log(1.05)
    assert printed["wake_us"] == pytest.approx(200 * np.log(0.1 / band), rel=1e-2)
    assert printed["wake_settled"] == 1
    assert printed["op_dead"] == 0
    # settled to within 1e-4 of the step at the end, so the end is as good as the final value
    assert printed["wake_end_us"] == pytest.approx(printed["wake_us"], rel=2e-2)
    assert printed["ready_us"] == pytest.approx(50, abs=0.5)
    assert printed["release_us"] == pytest.approx(400, abs=0.5)
    assert printed["hold_us"] == pytest.approx(350, abs=0.5)
    # M1 gates 0.1 V * exp(-2) from settled at the release
    step = 0.1 * np.exp(-400 / 200)
    assert printed["m1_move_pct"] == pytest.approx(100 * (np.exp(step / (1.4 * 8.617333e-5 * 300.15)) - 1), rel=1e-3)
    assert printed["m1_move_end_pct"] == pytest.approx(printed["m1_move_pct"], rel=1e-2)
    assert printed["erra_final_v"] == pytest.approx(0.19)
    assert printed["end_vs_op_band"] < 0.1


def test_wake_post_takes_the_last_row_of_the_sweep(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    time = np.linspace(0, 2e-3, 20001)
    en, ready, wake, vcm, m1, out = wake_waves(time)
    write(tmp_path / "wake.txt", WAKE_NAMES, [time, en, vcm, m1, m1, out, out, wake, ready])
    # the sweep starts at a point off the settled one and ends on it
    write(tmp_path / "wake_final.txt", FINAL_NAMES,
          [[0, 1], [1.2, 1.2], [0.30, 0.45], [0.25, 0.22], [0.25, 0.22], [0.15, 0.19], [0.15, 0.19]])
    assert settle_post.main(["settle_post", "wake", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert printed["vcm_op_v"] == pytest.approx(0.45)
    assert printed["op_dead"] == 0
    assert printed["erra_final_v"] == pytest.approx(0.19)
    # the same rows the other way round end on the dead point
    write(tmp_path / "wake_final.txt", FINAL_NAMES,
          [[0, 1], [1.2, 1.2], [0.45, 0.30], [0.22, 0.25], [0.22, 0.25], [0.19, 0.15], [0.19, 0.15]])
    assert settle_post.main(["settle_post", "wake", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert printed["vcm_op_v"] == pytest.approx(0.30)
    assert printed["op_dead"] == 1


def test_wake_post_reports_an_end_away_from_the_operating_point(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    time = np.linspace(0, 2e-3, 20001)
    en, ready, wake, vcm, m1, out = wake_waves(time)
    write(tmp_path / "wake.txt", WAKE_NAMES, [time, en, vcm, m1, m1, out, out, wake, ready])
    # an operating point on a dead state: node at 0.06 V, M1 gates at 20 mV
    write(tmp_path / "wake_final.txt", FINAL_NAMES, [[0], [1.2], [0.06], [0.02], [0.02], [0.19], [0.19]])
    assert settle_post.main(["settle_post", "wake", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert printed["wake_settled"] == 0
    # the M1 gates are 113 bands away, the node 78, so the gates are reported
    assert printed["end_vs_op_mv"] == pytest.approx(200, rel=1e-3)
    assert printed["end_vs_op_net"] == 1
    assert printed["end_vs_op_band"] > 100


def test_wake_post_refuses_to_settle_on_a_dead_state(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    time = np.linspace(0, 2e-3, 20001)
    en, ready, wake, vcm, m1, out = wake_waves(time)
    # transient and operating point agree, both with the node stuck at 1.26 V
    stuck = 1.26 - 0.8 * np.exp(-np.clip(time - 0.1e-3, 0, None) / 50e-6) * (time >= 0.1e-3)
    write(tmp_path / "wake.txt", WAKE_NAMES, [time, en, stuck, m1, m1, out, out, wake, ready])
    write(tmp_path / "wake_final.txt", FINAL_NAMES, [[0], [1.2], [1.26], [0.22], [0.22], [0.19], [0.19]])
    assert settle_post.main(["settle_post", "wake", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert printed["op_dead"] == 1
    assert printed["wake_settled"] == 0
    # against its own end the M1 gates are the slower, 100 us * ln(0.1 V / band) after EN
    band = 1.4 * 8.617333e-5 * 343.15 * np.log(1.05)
    assert printed["wake_end_us"] == pytest.approx(100 * np.log(0.1 / band), rel=2e-2)
    assert printed["wake_us"] == pytest.approx(1900, rel=1e-3)
    assert printed["end_vs_op_band"] < 1


def test_startup_post_times_the_release_from_the_supply(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    time = np.linspace(0, 2e-3, 20001)
    vdd = np.clip(time / 50e-6, 0, 1) * 1.2
    ready = np.where(time >= 60e-6, 1.2, 0.0)
    wake = np.where(time < 410e-6, vdd, 0.0)
    vcm = 0.45 - 0.45 * np.exp(-time / 50e-6)
    m1 = 0.22 - 0.22 * np.exp(-time / 60e-6)
    names = ["time", "vdd", "vcm", "g_m1a", "g_m1b", "g_m5a", "g_m5b", "wake", "ready"]
    write(tmp_path / "startup.txt", names, [time, vdd, vcm, m1, m1, m1, m1, wake, ready])
    write(tmp_path / "startup_final.txt", FINAL_NAMES, [[0], [1.2], [0.45], [0.22], [0.22], [0.22], [0.22]])
    assert settle_post.main(["settle_post", "startup", str(tmp_path)]) == 0
    printed = figures(capsys)
    assert printed["supply_up_us"] == pytest.approx(49.5, abs=0.2)
    assert printed["release_after_supply_us"] == pytest.approx(410 - 49.5, abs=0.5)
    assert printed["hold_us"] == pytest.approx(350, abs=0.5)
    assert printed["settle_us"] == pytest.approx(60 * np.log(0.22 / (1.4 * 8.617333e-5 * 300.15 * np.log(1.05))), rel=1e-2)


def test_wake_post_refuses_a_release_before_ready_and_a_missing_net(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    time = np.linspace(0, 2e-3, 20001)
    en, ready, wake, vcm, m1, out = wake_waves(time, release=0.12e-3)
    write(tmp_path / "wake.txt", WAKE_NAMES, [time, en, vcm, m1, m1, out, out, wake, ready])
    write(tmp_path / "wake_final.txt", FINAL_NAMES, [[0], [1.2], [0.45], [0.22], [0.22], [0.19], [0.19]])
    with pytest.raises(MeasError):
        settle_post.main(["settle_post", "wake", str(tmp_path)])
    en, ready, wake, vcm, m1, out = wake_waves(time)
    write(tmp_path / "wake.txt", WAKE_NAMES, [time, en, vcm, m1, m1, out, out, wake, ready])
    # settled values taken away from the supply are refused
    write(tmp_path / "wake_final.txt", FINAL_NAMES, [[0], [0.9], [0.45], [0.22], [0.22], [0.19], [0.19]])
    with pytest.raises(MeasError):
        settle_post.main(["settle_post", "wake", str(tmp_path)])
    write(tmp_path / "wake_final.txt", FINAL_NAMES, [[0], [1.2], [0.45], [0.22], [0.22], [0.19], [0.19]])
    write(tmp_path / "wake.txt", WAKE_NAMES[:-1], [time, en, vcm, m1, m1, out, out, wake])
    with pytest.raises(MeasError):
        settle_post.main(["settle_post", "wake", str(tmp_path)])


def test_thd_post_refuses_the_wrong_swing(tmp_path, capsys):
    time = np.linspace(0, 60e-3, 30001)
    write(tmp_path / "thd.txt", ["time", "vd"], [time, 0.0024 * np.sin(2 * np.pi * 100 * time)])
    with pytest.raises(MeasError):
        thd_post.main(["thd_post", str(tmp_path)])


def test_settle_post_refuses_a_fallen_back_operating_point(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    time = np.linspace(0, 2e-3, 20001)
    en, ready, wake, vcm, m1, out = wake_waves(time)
    write(tmp_path / "wake.txt", WAKE_NAMES, [time, en, vcm, m1, m1, out, out, wake, ready])
    write(tmp_path / "wake_final.txt", FINAL_NAMES, [[0], [1.2], [0.45], [0.22], [0.22], [0.19], [0.19]])
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(MeasError, match="transient fallback"):
        settle_post.main(["settle_post", "wake", str(tmp_path)])
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasError, match="no simulator log"):
        settle_post.main(["settle_post", "wake", str(tmp_path)])


def test_filter_post_refuses_a_fallen_back_operating_point(tmp_path, capsys):
    time = np.linspace(0, 10e-3, 2001)
    vin = np.where(time < 1e-3, -0.02, 0.02)
    tau = 1 / (2 * np.pi * 100.0)
    vout = 5 * np.where(time < 1e-3, -0.02, 0.02 - 0.04 * np.exp(-(time - 1e-3) / tau))
    write(tmp_path / "filter.txt", ["time", "vin", "vout"], [time, vin, vout])
    filter_post.main(["filter_post", str(tmp_path)])
    found = figures(capsys)
    assert found["gain"] == pytest.approx(5, rel=2e-3)
    assert found["fc_hz"] == pytest.approx(100, rel=2e-2)
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(MeasError, match="transient fallback"):
        filter_post.main(["filter_post", str(tmp_path)])
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasError, match="no simulator log"):
        filter_post.main(["filter_post", str(tmp_path)])
