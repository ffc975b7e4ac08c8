import shutil
from pathlib import Path

import numpy as np
import pytest

from meas import datasheet
from meas.table import MeasError

CASES = Path(__file__).parent / "cases"
CORNERS = ["tt", "ss_1v08_0c", "ff_1v32_70c"]
GAIN = {"name": "gain", "figure": "filter.gain", "min": 4.5, "max": 5.5, "corners": CORNERS}
CEQ = {"name": "ceq_10hz", "figure": "cmult_ac.ceq_10hz_pf", "min": 160, "max": 240, "corners": CORNERS}


def values():
    return datasheet.read_values(CASES / "datasheet_values.csv", CORNERS)


def at(rows, name, corner):
    return [entry for entry in rows if entry["row"] == name and entry["corner"] == corner]


def test_values_known_answer():
    rows = values()
    assert len(rows) == 8
    samples = at(rows, "ceq_10hz", "tt")
    assert [entry["sample"] for entry in samples] == [1, 2]
    assert [entry["value"] for entry in samples] == [218.8, 196.3]
    assert at(rows, "gain", "tt")[0] == {"row": "gain", "corner": "tt", "sample": None, "conditions": "",
                                         "value": 5.047, "unit": "", "netlist": "schematic"}


def test_cells_and_sources():
    rows = values()
    assert datasheet.cell_text(GAIN, at(rows, "gain", "tt")) == "5.047"
    # twice the gain must show as a miss
    assert datasheet.cell_text(GAIN, at(rows, "gain", "ff_1v32_70c")) == "10.09, missed"
    assert datasheet.cell_text(GAIN, at(rows, "gain", "ss_1v08_0c")) == datasheet.NO_FIGURE
    assert datasheet.cell_text(CEQ, at(rows, "ceq_10hz", "tt")) == "196.3 to 218.8 (2 samples)"
    assert datasheet.cell_text(CEQ, at(rows, "ceq_10hz", "ff_1v32_70c")) == "33.5 to 36.6 (2 samples), missed"
    assert datasheet.source_text(GAIN, at(rows, "gain", "tt")) == "schematic"
    assert datasheet.source_text({"figure": "filter.fc_hz"}, at(rows, "fc", "tt")) == "extracted core"
    assert datasheet.source_text({"figure": "model.ceq_error_pct"}, at(rows, "gain", "tt")) == "model against schematic"
    assert datasheet.source_text(GAIN, []) == datasheet.NO_FIGURE


def test_range_in_both_orders():
    rows = at(values(), "ceq_10hz", "tt")
    assert datasheet.cell_text(CEQ, rows) == datasheet.cell_text(CEQ, rows[::-1])


def test_where():
    assert datasheet.parse_where("tt", CORNERS) == ("tt", None, "")
    assert datasheet.parse_where("ff_1v32_70c sample 7", CORNERS) == ("ff_1v32_70c", 7, "")
    assert datasheet.parse_where("tt vdd=1.0 sample 2", CORNERS) == ("tt", 2, "vdd=1.0")
    with pytest.raises(MeasError):
        datasheet.parse_where("fs_1v2_27c", CORNERS)


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\ngain,tt,5\n",
    "row,where,value,unit,netlist\n",
    "row,where,value,unit,netlist\ngain,tt,nan,,schematic\n",
    "row,where,value,unit,netlist\ngain,tt,5,schematic\n",
    "row,where,value,unit,netlist\ngain,hot,5,,schematic\n",
])
def test_bad_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MeasError):
        datasheet.read_values(path, CORNERS)


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(MeasError, match="missing|no values"):
        datasheet.read_values(tmp_path / "values.csv", CORNERS)
    with pytest.raises(MeasError, match="unparsable"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv", CORNERS)


def test_run_figures(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 2045\noutp_end            =  4.069404e-01\n"
                                      "offset_uv = -312.5\nnote: x = y\n")
    (tmp_path / "post.log").write_text("gain = 5.047\n")
    assert datasheet.run_figures(tmp_path) == {"outp_end": [0.4069404], "offset_uv": [-312.5], "gain": [5.047]}


def wake_run(folder, name, zero=None, gain=None):
    path = folder / "spec" / "wake_offset" / name
    path.mkdir(parents=True)
    lines = [f"out_zero_mv = {zero}" if zero is not None else "", f"step_gain = {gain}" if gain is not None else ""]
    (path / "run.log").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_wake_offset_largest_in_both_orders(tmp_path, order):
    zeros = {1: 40.0, 2: -148.0, 3: 102.0}
    for sample in order:
        wake_run(tmp_path, f"tt_sample_{sample}", zeros[sample], 5.1)
    text = datasheet.wake_offset_section([tmp_path], CORNERS)
    assert "| tt sample 2 | -148 | 5.1 |" in text
    assert text.endswith("The largest output at zero input is -148 mV (tt sample 2). On 2 of 3 samples the output "
                         "at zero input leaves the ±100 mV full scale after a wake-up, which fails the row.")


def test_wake_offset_inside_and_stopped(tmp_path):
    wake_run(tmp_path, "tt_sample_1", -99.5, 4.98)
    wake_run(tmp_path, "tt_sample_2")
    text = datasheet.wake_offset_section([tmp_path], CORNERS)
    assert "| tt sample 2 | no figure (the run stopped) | no figure (the run stopped) |" in text
    assert text.endswith("All 1 samples stay inside the ±100 mV full scale.")


def test_offset_and_area_not_run(tmp_path):
    assert datasheet.wake_offset_section([tmp_path], CORNERS).endswith(f"{datasheet.NOT_RUN}.")
    assert datasheet.area_section([], CORNERS).endswith(f"{datasheet.NOT_RUN}.")
    path = tmp_path / "spec" / "cmult_area" / "tt"
    path.mkdir(parents=True)
    (path / "command.log").write_text("cmim_area_um2 = 2400.0\nplain_200pf_area_um2 = 133333.3\n")
    assert datasheet.area_section([tmp_path], CORNERS).splitlines()[-1] == f"| 2400 | 133333 | {datasheet.NO_FIGURE} |"


def test_pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# header\ntidmul:spec:fc      unmet: 674.1 Hz at ff_1v32_70c\ncore   not built yet: no layout\n")
    rows, others = datasheet.read_pending(path)
    assert rows == {"fc": ("unmet", "674.1 Hz at ff_1v32_70c")}
    assert others == [("core", "not built yet: no layout")]
    path.write_text("tidmul:spec:fc\n")
    with pytest.raises(MeasError):
        datasheet.read_pending(path)


def test_pins(tmp_path):
    datasheet.check_pins(datasheet.top_ports())
    top = tmp_path / "top.sp"
    top.write_text(datasheet.TOP.read_text().replace(" SDO ", " SDOUT "))
    with pytest.raises(MeasError, match="SDO"):
        datasheet.check_pins(datasheet.top_ports(top))


def test_model_deck_without_hook_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.control\npre_osdi x.osdi\nac dec 10 1 10\n.endc\n.end\n")
    osdi = tmp_path / "x.osdi"
    osdi.write_text("")
    with pytest.raises(MeasError, match="let gain"):
        datasheet.run_model_deck(tmp_path / "work", deck, osdi)


def sign_off_folder(folder):
    """A small sign-off folder: values, a step, an impedance, a wake-up and a THD sweep at tt."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_values.csv", spec / "values.csv")
    (spec / "table.md").write_text("| Row |\n|---|\n")

    time = np.linspace(0, 10e-3, 2001)
    vin = np.where(time < 1e-3, 0.02, -0.02)
    vout = np.where(time < 1e-3, 0.1, -0.1 + 0.2 * np.exp(-(time - 1e-3) / 1.6e-3))
    write(spec / "filter" / "tt" / "filter.txt", ["time", "vin", "vout"], [time, vin, vout])

    frequency = np.logspace(-1, 5, 121)
    z = 96e3 + 1 / (2j * np.pi * frequency * 200e-12)
    write(spec / "cmult_ac" / "tt" / "zin.txt", ["frequency", "zre", "zim"], [frequency, z.real, z.imag])

    time = np.linspace(0, 1.6e-3, 801)
    en = np.where(time > 0.1e-3, 1.2, 0.0)
    settle = 0.45 * (1 - np.exp(-np.clip(time - 0.1e-3, 0, None) / 50e-6))
    wake = np.where((time > 0.1e-3) & (time < 0.6e-3), 1.2, 0.0)
    write(spec / "wake" / "tt" / "wake.txt", ["time", "en", "vcm", "g_m1a", "wake", "ready"],
          [time, en, settle, settle / 2, wake, en])

    # runs that printed their figures; the plots take only those
    (spec / "filter" / "tt" / "post.log").write_text("gain = 5.0\nfc_hz = 100\n")
    (spec / "cmult_ac" / "tt" / "post.log").write_text("ceq_10hz_pf = 200\n")
    (spec / "wake" / "tt" / "post.log").write_text("wake_us = 500\n")

    for name, amplitude, thd in (("tt", 100, 0.25), ("tt_amp_0.05", 50, 0.1)):
        path = spec / "thd" / name
        path.mkdir(parents=True)
        (path / "post.log").write_text(f"amplitude_mv = {amplitude}\nthd_pct = {thd}\n")


def write(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    path.write_text(" " + " ".join(names) + "\n" + rows + "\n")


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if not shutil.which("openvaf") or not shutil.which("ngspice"):
        pytest.fail("openvaf and ngspice must be on the PATH")
    from meas import model_ac
    return model_ac.compile_model(datasheet.ROOT / "models" / "tidmul.va", tmp_path_factory.mktemp("osdi"))


def test_build(tmp_path, osdi):
    sign_off_folder(tmp_path / "run")
    out = tmp_path / "out"
    page = datasheet.build(tmp_path / "run", out, label="test run", osdi=osdi, work=tmp_path / "work").read_text()
    assert "| R1 | test run |" in page
    assert "| 160 to 240 | pF | 196.3 to 218.8 (2 samples) | no figure | 33.5 to 36.6 (2 samples), missed | schematic | R1 |" in page
    assert "Offset after wake-up: not run." in page
    assert "| DC gain | 4.987 |  |" in page
    for name in ("step", "bode", "zin", "wake", "thd"):
        size = (out / f"{name}.png").stat().st_size
        assert 0 < size < 100_000
        assert f"]({name}.png)" in page


def test_build_drops_old_plots(tmp_path, osdi):
    sign_off_folder(tmp_path / "run")
    shutil.rmtree(tmp_path / "run" / "spec" / "wake")
    out = tmp_path / "out"
    out.mkdir()
    (out / "wake.png").write_bytes(b"old")
    page = datasheet.build(tmp_path / "run", out, osdi=osdi, work=tmp_path / "work").read_text()
    assert not (out / "wake.png").exists()
    assert "No plot: no wake.txt" in page
    # with no label the run is named by its commit and command, never by its folder
    assert f"| R1 | `signoff sim signoff/tidmul.toml` of commit {datasheet.head_commit()} |" in page
    assert str(tmp_path) not in page


def test_run_label():
    assert datasheet.run_label({"verdict": "open"}, None, "abc1234") == "`signoff run signoff/tidmul.toml` of commit abc1234"
    assert datasheet.run_label(None, None, "abc1234") == "`signoff sim signoff/tidmul.toml` of commit abc1234"
    assert datasheet.run_label(None, "CI run of abc1234", "def5678") == "CI run of abc1234"


def test_build_without_values_fails(tmp_path, osdi):
    sign_off_folder(tmp_path / "run")
    (tmp_path / "run" / "spec" / "values.csv").unlink()
    with pytest.raises(MeasError, match="values"):
        datasheet.build(tmp_path / "run", tmp_path / "out", osdi=osdi, work=tmp_path / "work")
    assert not (tmp_path / "out" / "datasheet.md").exists()


def test_build_with_garbled_wave_fails(tmp_path, osdi):
    sign_off_folder(tmp_path / "run")
    step = tmp_path / "run" / "spec" / "filter" / "tt" / "filter.txt"
    step.write_text(step.read_text().replace("e-03", "x-03", 5))
    with pytest.raises(MeasError, match="unparsable"):
        datasheet.build(tmp_path / "run", tmp_path / "out", osdi=osdi, work=tmp_path / "work")
    (tmp_path / "run" / "spec" / "table.md").unlink()
    with pytest.raises(MeasError, match="table"):
        datasheet.build(tmp_path / "run", tmp_path / "out", osdi=osdi, work=tmp_path / "work")


def test_values_from_runs_fill_an_incomplete_row(tmp_path):
    for where, text in [("tt", "ceq_10hz_pf = 197.7\n"), ("tt_sample_1", "ceq_10hz_pf = 176.1\n"),
                        ("ss_1v08_0c", "Error: no operating point\n"), ("ff_1v32_70c", "ceq_10hz_pf = 36.36\n"),
                        ("ss_1v08_0c_sample_1", "ceq_10hz_pf = 44.8\n")]:
        path = tmp_path / "spec" / "cmult_ac" / where
        path.mkdir(parents=True)
        (path / "post.log").write_text(text)
    (tmp_path / "spec" / "cmult_ac" / "ss_1v08_0c_sample_1" / "run.log").write_text("Note: Transient op started\n")
    listed = [{"row": "gain", "corner": "tt", "sample": None, "conditions": "", "value": 5.0, "unit": "", "netlist": "schematic"}]
    found = datasheet.values_from_runs(tmp_path, [GAIN, CEQ], CORNERS, listed)
    assert [entry["value"] for entry in at(found, "ceq_10hz", "tt") if entry["sample"] is None] == [197.7]
    assert [entry["value"] for entry in at(found, "ceq_10hz", "tt") if entry["sample"] is not None] == [176.1]
    assert at(found, "ceq_10hz", "ss_1v08_0c") == []
    assert [entry["value"] for entry in at(found, "ceq_10hz", "ff_1v32_70c")] == [36.36]
    assert at(found, "gain", "tt") == []


def test_build_skips_the_cut_table_of_a_failed_run(tmp_path, osdi):
    sign_off_folder(tmp_path / "run")
    cut = tmp_path / "run" / "spec" / "cmult_ac" / "ss_1v08_0c" / "zin.txt"
    cut.parent.mkdir(parents=True)
    cut.write_text("frequency zre zim\n0.1 1 2\n")
    datasheet.build(tmp_path / "run", tmp_path / "out", osdi=osdi, work=tmp_path / "work")
    assert "zin.txt of R1 at tt." in (tmp_path / "out" / "datasheet.md").read_text()


def test_project_row_stands_under_its_locked_row(tmp_path):
    config = tmp_path / "tidmul.toml"
    config.write_text('[[spec]]\nname = "pm_whole"\nfigure = "whole.pm_deg"\nmin = 45\ncorners = ["tt"]\n'
                      '[[spec]]\nname = "other"\nfigure = "x.y"\nmax = 1\n')
    project = datasheet.read_project_rows(config, ["pm_whole"])
    rows = [GAIN, {"name": "pm", "figure": "loop.pm_deg", "min": 45, "about": "margin", "corners": CORNERS}, CEQ]
    out = datasheet.with_beside(rows, project, CORNERS, {"pm": ("loop bench, a stand-in", "pm_whole", "not run")})
    assert [row["name"] for row in out] == ["gain", "pm", "pm_whole", "ceq_10hz"]
    assert out[1]["about"] == "margin, on the loop bench, a stand-in"
    assert out[2]["corners"] == ["tt"]
    assert rows[1]["about"] == "margin"
    table = datasheet.results_section(out, CORNERS, [], {})
    line = next(text for text in table.splitlines() if "`pm_whole`" in text)
    assert line.count("not run") == 2 and "not specified" not in line
    line = next(text for text in table.splitlines() if "`gain`" in text)
    assert "not run" not in line


def test_project_row_missing_fails(tmp_path):
    config = tmp_path / "tidmul.toml"
    config.write_text('[[spec]]\nname = "other"\nfigure = "x.y"\nmax = 1\n')
    with pytest.raises(MeasError):
        datasheet.read_project_rows(config, ["pm_whole"])
    with pytest.raises(MeasError):
        datasheet.read_project_rows(tmp_path / "none.toml", ["pm_whole"])
    with pytest.raises(MeasError):
        datasheet.with_beside([{"name": "pm", "figure": "a.b", "min": 1}], {}, CORNERS, {"pm": ("bench", "pm_whole", "not run")})
    config.write_text("[[spec]\n")
    with pytest.raises(MeasError):
        datasheet.read_project_rows(config, ["pm_whole"])


def test_project_rows_of_the_configuration():
    assert set(datasheet.read_project_rows()) == {"cmfb_pm_whole"}
