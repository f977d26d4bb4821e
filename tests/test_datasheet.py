import json
import shutil
import struct
import subprocess
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np
import pytest

import datasheet
from crossing import crossings
from datasheet import DatasheetError, Run
from rawfile import read_raw
from test_regulation import skip_waves

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "datasheet"
CONFIG = "tests/cases/datasheet/datasheet.toml"
EVENTS = [6.2e-6 + 0.4e-6 * k for k in range(30)]

# record of the tt 50 uA case, as its run.log gives it
RECORD_FROM = 8.0005e-6
RECORD_EVENTS = 20
SKIP_RUN = Path("spec") / "regulation" / "tt_iload_5e-05"


def write_raw(path, waves):
    """Binary ngspice raw file of real vectors, time first."""
    names = list(waves)
    lines = ["Title: datasheet case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(waves['time'])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
              for index, name in enumerate(names)]
    lines.append("Binary:")
    data = np.column_stack([waves[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\n").encode() + data.tobytes())


def simulate_startup(folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(CASES / "startup_rc.sp", folder)
    result = subprocess.run(["ngspice", "-b", "startup_rc.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert (folder / "startup.raw").is_file(), result.stdout + result.stderr


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """The case run folder with its raw files, and the project root as working folder."""
    monkeypatch.chdir(ROOT)
    run = tmp_path / "run"
    shutil.copytree(CASES / "spec", run / "spec")
    simulate_startup(run / "spec" / "startup" / "tt")
    write_raw(run / "spec" / "regulation" / "tt_iload_5e-05" / "regulation.raw",
              skip_waves(EVENTS, base=2.975))
    return run


@pytest.fixture
def drawn(monkeypatch):
    """Figures by file name, kept open in place of being saved."""
    figures = {}

    def keep(figure, path):
        figures[path.name] = figure

    monkeypatch.setattr(datasheet, "save", keep)
    yield figures
    for figure in figures.values():
        plt.close(figure)


def make(tree, output, *extra):
    return datasheet.main([str(tree), "--output", str(output), "--config", CONFIG, *extra])


def edit_log(tree, old, new):
    log = tree / SKIP_RUN / "run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))


def png_size(path):
    width, height = struct.unpack(">II", path.read_bytes()[16:24])
    return width, height


# ---- Logs ------------------------------------------------------------------

def read(tree, bench, name):
    run = datasheet.parse_name(bench, name, ["tt", "ss_1v08_0c", "ff_1v32_70c"])
    return datasheet.read_run(run, tree / "spec" / bench / name)


def test_finished_run_reads_both_logs(tree):
    run = read(tree, "regulation", "tt_iload_5e-05")
    assert run.status == "finished"
    assert (run.corner, run.iload) == ("tt", 50e-6)
    assert run.figures == {"vplus_mean": 2.99, "ripple_pp": 0.03, "iq_noload_ua": 230,
                           "efficiency_pct": 55}


def test_stopped_run_keeps_its_time(tree):
    run = read(tree, "regulation", "ss_1v08_0c_iload_2.5e-05")
    assert run.status == "stopped"
    assert run.stopped_at == pytest.approx(6.88926e-6)
    assert run.figures == {}


def test_runs_without_figures(tree):
    unsettled = read(tree, "startup", "ff_1v32_70c")
    assert unsettled.status == "no_figures"
    assert "has not settled" in unsettled.reason
    cut = read(tree, "regulation", "ff_1v32_70c_iload_5e-05")
    assert cut.status == "no_figures"
    assert "ends without figures" in cut.reason


def test_out_of_range_offset_is_no_zero(tree):
    run = read(tree, "offset", "ss_1v08_0c_sample_3")
    assert run.status == "finished"
    assert run.sample == 3
    assert run.out_of_range == ["offset_precal_mv"]
    assert run.figures == {"offset_cal_mv": 2.0}


def test_garbled_figure_line_fails(tree):
    log = tree / "spec" / "regulation" / "tt_iload_0.0" / "post.log"
    log.write_text(log.read_text().replace("vplus_mean = 3.010", "vplus_mean = 3.0.10"))
    with pytest.raises(DatasheetError, match="3.0.10"):
        read(tree, "regulation", "tt_iload_0.0")


def test_garbled_stop_time_fails(tree):
    log = tree / "spec" / "startup" / "ss_1v08_0c" / "run.log"
    log.write_text(log.read_text().replace("1.25007E-05", "1.25007E-0x"))
    with pytest.raises(DatasheetError):
        read(tree, "startup", "ss_1v08_0c")


def test_figure_printed_twice_fails(tree):
    log = tree / "spec" / "regulation" / "tt_iload_0.0" / "post.log"
    log.write_text(log.read_text() + "vplus_mean = 3.020\n")
    with pytest.raises(DatasheetError, match="twice"):
        read(tree, "regulation", "tt_iload_0.0")


def test_half_printed_run_fails(tree):
    log = tree / "spec" / "regulation" / "tt_iload_0.0" / "post.log"
    log.write_text("vplus_mean = 3.010\n")
    with pytest.raises(DatasheetError, match="but not"):
        read(tree, "regulation", "tt_iload_0.0")


def test_unknown_corner_fails():
    with pytest.raises(DatasheetError):
        datasheet.parse_name("regulation", "slow_hot_iload_0.0", ["tt", "ss_1v08_0c"])


# ---- Spread over corners and samples -----------------------------------------

def test_spread_in_both_orders():
    result = datasheet.spread({"tt": 3.0, "ss_1v08_0c": 2.9, "ff_1v32_70c": 3.1}, "tt")
    assert (result["min"], result["typ"], result["max"]) == (2.9, 3.0, 3.1)
    assert (result["min_at"], result["max_at"]) == ("ss_1v08_0c", "ff_1v32_70c")
    result = datasheet.spread({"tt": 3.0, "ss_1v08_0c": 3.1, "ff_1v32_70c": 2.9}, "tt")
    assert (result["min"], result["typ"], result["max"]) == (2.9, 3.0, 3.1)
    assert (result["min_at"], result["max_at"]) == ("ff_1v32_70c", "ss_1v08_0c")


def test_spread_without_typical_or_any_value():
    result = datasheet.spread({"ss_1v08_0c": 2.9, "ff_1v32_70c": 3.1}, "tt")
    assert result["typ"] is None
    assert datasheet.spread({}, "tt") == {"min": None, "typ": None, "max": None}


def test_sample_spread_in_both_orders():
    for values in ({"sample_1": -2.0, "sample_2": 1.0}, {"sample_1": 1.0, "sample_2": -2.0}):
        result = datasheet.sample_spread(values)
        assert (result["min"], result["max"]) == (-2.0, 1.0)
        assert result["mean"] == pytest.approx(-0.5)
        assert result["sigma"] == pytest.approx(np.sqrt(4.5))
        assert values[result["min_at"]] == -2.0


def test_expected_runs_follow_the_rows(monkeypatch):
    monkeypatch.chdir(ROOT)
    corners, rows = datasheet.read_config(CONFIG)
    expected = datasheet.expected_runs(corners, rows)
    assert expected["startup"] == {"tt", "ss_1v08_0c", "ff_1v32_70c"}
    assert "ss_1v08_0c_iload_2.5e-05" in expected["regulation"]
    assert len(expected["regulation"]) == 9
    assert expected["offset"] == {f"ss_1v08_0c_sample_{n}" for n in (1, 2, 3)}
    assert expected["step"] == set()


def test_stretch_rows_set_no_bounds(monkeypatch):
    monkeypatch.chdir(ROOT)
    _, rows = datasheet.read_config(CONFIG)
    assert datasheet.bounds(rows, "regulation.efficiency_pct") == (45, None)
    assert datasheet.bounds(rows, "regulation.vplus_mean") == (2.88, 3.12)


def test_series_leave_out_runs_without_figures(tree):
    corners, rows = datasheet.read_config(CONFIG)
    runs = datasheet.collect(tree / "spec", corners, rows, partial=False)
    series = datasheet.load_series([run for run in runs if run.bench == "regulation"],
                                   "vplus_mean")
    # a gap, so no line is drawn through the loads that gave no figure
    assert [load for load, _ in series["ss_1v08_0c"]] == [0.0, 25e-6, 50e-6]
    assert [value for _, value in series["ss_1v08_0c"]] == pytest.approx(
        [2.96, np.nan, 2.94], nan_ok=True)
    assert [value for _, value in series["ff_1v32_70c"]] == pytest.approx(
        [3.05, 3.04, np.nan], nan_ok=True)
    assert [value for _, value in series["tt"]] == [3.01, 3.0, 2.99]


# ---- Waveforms -------------------------------------------------------------

def early_calibration():
    """Sawtooth with CAL_DONE rising at 4.5 us, before the first pump event."""
    waves = skip_waves(EVENTS, base=2.975)
    waves["v(cal_done)"] = 1.2 * (waves["time"] > 4.5e-6)
    return waves


def event_times(waves):
    return crossings(waves["time"], waves["v(xdut.p1)"], 0.6)


def test_skip_span_of_a_known_sawtooth():
    span, view, mean, ripple = datasheet.skip_view(skip_waves(EVENTS, base=2.975),
                                                   RECORD_FROM, RECORD_EVENTS)
    # the first pump event after 8.0005 us is the one at 8.2 us
    assert span == pytest.approx((8.2e-6, 17.8e-6), abs=2e-9)
    assert view == pytest.approx((7.7505e-6, 20e-6), abs=2e-9)
    assert mean == pytest.approx(2.990, abs=2e-4)
    assert ripple == pytest.approx(0.030, abs=2e-4)


def test_record_without_load_starts_at_calibration():
    # without load the deck waits no longer than CAL_DONE
    waves = early_calibration()
    span, _, _, _ = datasheet.skip_view(waves, datasheet.calibration_done(waves), 3)
    assert span[0] == pytest.approx(6.2e-6, abs=2e-9)


def test_event_at_record_from_counts():
    waves = skip_waves(EVENTS, base=2.975)
    fourth = event_times(waves)[3]
    span, _, _, _ = datasheet.skip_view(waves, fourth, RECORD_EVENTS)
    assert span[0] == fourth
    span, _, _, _ = datasheet.skip_view(waves, fourth + 1e-12, RECORD_EVENTS)
    assert span[0] == event_times(waves)[4]


def test_ripple_runs_to_the_end_of_the_record():
    waves = skip_waves(EVENTS, base=2.975)
    waves["v(vplus)"][waves["time"] > 18.5e-6] = 2.965
    _, _, mean, ripple = datasheet.skip_view(waves, RECORD_FROM, RECORD_EVENTS)
    assert mean == pytest.approx(2.990, abs=2e-4)
    assert ripple == pytest.approx(0.040, abs=2e-4)


def test_record_with_too_few_events_fails():
    with pytest.raises(DatasheetError, match="25 pump events"):
        datasheet.skip_view(skip_waves(EVENTS, base=2.975), RECORD_FROM, 26)


def test_record_before_calibration_fails():
    with pytest.raises(DatasheetError, match="before CAL_DONE"):
        datasheet.skip_view(skip_waves(EVENTS, base=2.975), 4e-6, RECORD_EVENTS)


def test_calibration_that_never_ends_fails():
    waves = skip_waves(EVENTS, base=2.975)
    waves["v(cal_done)"] = np.zeros_like(waves["time"])
    with pytest.raises(DatasheetError, match="CAL_DONE never rose"):
        datasheet.skip_view(waves, RECORD_FROM, RECORD_EVENTS)


def test_calibration_done_is_the_rising_edge(tmp_path):
    simulate_startup(tmp_path)
    waves = read_raw(tmp_path / "startup.raw")
    # CAL_DONE falls at 1 us and rises at 5 us
    assert datasheet.calibration_done(waves) == pytest.approx(5.005e-6, abs=5e-9)


# ---- Whole run folder ------------------------------------------------------

def test_whole_run_folder(tree, tmp_path):
    output = tmp_path / "doc"
    output.mkdir()
    (output / "startup_ss_1v08_0c.png").write_bytes(b"from an earlier run")
    (output / "layout.png").write_bytes(b"not a datasheet plot")
    assert make(tree, output) == 0

    for name in ["startup_tt.png", "skip_regulation.png", "vplus_load.png",
                 "efficiency_load.png", "offset_samples.png"]:
        path = output / name
        assert png_size(path) == (600, 400)
        assert path.stat().st_size < 60_000
    # a plot of a corner that no longer finishes is removed, nothing else
    assert not (output / "startup_ss_1v08_0c.png").exists()
    assert not (output / "startup_ff_1v32_70c.png").exists()
    assert (output / "layout.png").exists()

    summary = json.loads((output / "datasheet_figures.json").read_text())
    assert summary["source"] == str(tree.resolve())
    figures = {(entry["bench"], entry["figure"], entry.get("iload_ua")): entry
               for entry in summary["figures"]}

    # the stopped slow run at 25 uA counts as no value, never as zero
    level = figures["regulation", "vplus_mean", 0.0]
    assert (level["min"], level["typ"], level["max"]) == (2.96, 3.01, 3.05)
    assert (level["min_at"], level["max_at"]) == ("ss_1v08_0c", "ff_1v32_70c")
    level = figures["regulation", "vplus_mean", 25.0]
    assert (level["min"], level["typ"], level["max"]) == (3.0, 3.0, 3.04)
    assert level["without_figure"] == ["ss_1v08_0c_iload_2.5e-05"]
    level = figures["regulation", "vplus_mean", 50.0]
    assert (level["min"], level["max"]) == (2.94, 2.99)
    assert (level["min_at"], level["max_at"]) == ("ss_1v08_0c", "tt")
    startup = figures["startup", "vplus_final", None]
    assert (startup["min"], startup["typ"], startup["max"]) == (2.9703, 2.9703, 2.9703)

    precal = figures["offset", "offset_precal_mv", None]
    assert (precal["min"], precal["max"], precal["samples"]) == (-3.5, 2.5, 2)
    assert precal["mean"] == pytest.approx(-0.5)
    assert precal["out_of_range"] == ["sample_3"]
    cal = figures["offset", "offset_cal_mv", None]
    assert (cal["min"], cal["max"], cal["samples"]) == (-0.4, 2.0, 3)

    assert summary["not_plotted"] == {"startup_ss_1v08_0c.png": "start-up run stopped",
                                      "startup_ff_1v32_70c.png": "start-up run without figures"}

    runs = summary["runs"]
    assert {"run": "regulation/ss_1v08_0c_iload_2.5e-05",
            "stopped_at_s": 6.88926e-06} in runs["stopped"]
    assert {"run": "startup/ss_1v08_0c", "stopped_at_s": 1.25007e-05} in runs["stopped"]
    assert {entry["run"] for entry in runs["no_figures"]} == {
        "startup/ff_1v32_70c", "regulation/ff_1v32_70c_iload_5e-05"}
    assert runs["missing"] == []
    assert len(runs["finished"]) == 11


def test_skip_plot_shades_the_settled_record(tree, tmp_path, drawn):
    assert make(tree, tmp_path / "doc") == 0
    upper = drawn["skip_regulation.png"].axes[0]
    title = upper.get_title()
    assert "mean 2.990 V, ripple 30.0 mV p-p over the settled record" in title
    shade = upper.patches[0]
    assert shade.get_x() == pytest.approx(8.2, abs=2e-3)
    assert shade.get_x() + shade.get_width() == pytest.approx(17.8, abs=2e-3)


def test_every_finished_startup_has_its_plot(tree, tmp_path):
    folder = tree / "spec" / "startup" / "ss_1v08_0c"
    shutil.copy(tree / "spec" / "startup" / "tt" / "run.log", folder / "run.log")
    simulate_startup(folder)
    output = tmp_path / "doc"
    assert make(tree, output) == 0
    summary = json.loads((output / "datasheet_figures.json").read_text())
    for name in ["startup_tt.png", "startup_ss_1v08_0c.png"]:
        assert png_size(output / name) == (600, 400)
        assert name in summary["plots"]
    assert summary["not_plotted"] == {"startup_ff_1v32_70c.png": "start-up run without figures"}


def test_level_plot_draws_every_corner(tree, tmp_path, drawn):
    assert make(tree, tmp_path / "doc") == 0
    upper, lower = drawn["vplus_load.png"].axes
    for axes in (upper, lower):
        labels = [line.get_label() for line in axes.get_lines()
                  if not line.get_label().startswith("_")]
        assert labels == ["tt (1.2 V, 27 °C)", "ss_1v08_0c (1.08 V, 0 °C)",
                          "ff_1v32_70c (1.32 V, 70 °C)"]
    # the stopped slow run leaves a gap in both
    assert list(upper.get_lines()[1].get_ydata()) == pytest.approx([2.96, np.nan, 2.94],
                                                                   nan_ok=True)
    assert list(lower.get_lines()[1].get_ydata()) == pytest.approx([15.0, np.nan, 28.0],
                                                                   nan_ok=True)


def test_missing_run_fails_unless_partial(tree, tmp_path, capsys):
    shutil.rmtree(tree / "spec" / "offset" / "ss_1v08_0c_sample_2")
    assert make(tree, tmp_path / "doc") == 1
    assert "offset/ss_1v08_0c_sample_2" in capsys.readouterr().err
    assert make(tree, tmp_path / "doc", "--partial") == 0
    summary = json.loads((tmp_path / "doc" / "datasheet_figures.json").read_text())
    assert summary["runs"]["missing"] == ["offset/ss_1v08_0c_sample_2"]
    precal = [entry for entry in summary["figures"] if entry["figure"] == "offset_precal_mv"]
    assert precal[0]["samples"] == 1


def test_missing_run_folder_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert make(tmp_path / "none", tmp_path / "doc") == 1
    assert "no spec folder" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_folder_without_log_fails(tree, tmp_path, capsys):
    (tree / "spec" / "offset" / "ss_1v08_0c_sample_2" / "run.log").unlink()
    assert make(tree, tmp_path / "doc", "--partial") == 1
    assert "no run.log" in capsys.readouterr().err


def test_garbled_raw_fails(tree, tmp_path, capsys):
    path = tree / "spec" / "regulation" / "tt_iload_5e-05" / "regulation.raw"
    path.write_bytes(path.read_bytes()[:-1000])
    assert make(tree, tmp_path / "doc") == 1
    assert "cut short" in capsys.readouterr().err


def test_missing_raw_of_finished_run_fails(tree, tmp_path, capsys):
    (tree / "spec" / "startup" / "tt" / "startup.raw").unlink()
    assert make(tree, tmp_path / "doc") == 1
    assert "startup.raw" in capsys.readouterr().err


def test_raw_without_a_vector_fails(tree, tmp_path, capsys):
    waves = skip_waves(EVENTS, base=2.975)
    del waves["v(xdut.p1)"]
    write_raw(tree / "spec" / "regulation" / "tt_iload_5e-05" / "regulation.raw", waves)
    assert make(tree, tmp_path / "doc") == 1
    assert "v(xdut.p1)" in capsys.readouterr().err


@pytest.mark.parametrize("dropped", [["record_from_us"], ["record_events"],
                                     ["record_from_us", "record_events"]])
def test_log_without_record_fails(tree, tmp_path, capsys, dropped):
    log = tree / SKIP_RUN / "run.log"
    lines = log.read_text().splitlines(keepends=True)
    log.write_text("".join(line for line in lines if line.split(" =")[0] not in dropped))
    assert make(tree, tmp_path / "doc") == 1
    error = capsys.readouterr().err
    assert f"{log}: no line {' or '.join(dropped)} = ..." in error
    assert not (tmp_path / "doc" / "datasheet_figures.json").exists()


def test_garbled_record_line_fails(tree, tmp_path, capsys):
    edit_log(tree, "record_from_us = 8.0005", "record_from_us = 8.0.005")
    assert make(tree, tmp_path / "doc") == 1
    assert "cannot read record_from_us = 8.0.005" in capsys.readouterr().err


def test_record_of_another_run_fails(tree, tmp_path, capsys):
    # a record that starts after the last pump event of the raw file
    edit_log(tree, "record_from_us = 8.0005", "record_from_us = 18.0005")
    assert make(tree, tmp_path / "doc") == 1
    assert "0 pump events" in capsys.readouterr().err


def test_raw_of_another_run_fails(tree, tmp_path, capsys):
    # a printed level half that of the waveform
    log = tree / "spec" / "startup" / "tt" / "run.log"
    log.write_text(log.read_text().replace("vplus_final = 2.9703", "vplus_final = 1.4851"))
    assert make(tree, tmp_path / "doc") == 1
    assert "vplus_final" in capsys.readouterr().err
    log.write_text(log.read_text().replace("vplus_final = 1.4851", "vplus_final = 2.9703"))
    write_raw(tree / "spec" / "regulation" / "tt_iload_5e-05" / "regulation.raw",
              skip_waves(EVENTS, base=2.985))
    assert make(tree, tmp_path / "doc") == 1
    assert "vplus_mean" in capsys.readouterr().err


@pytest.mark.parametrize("kick, passes", [(0.0305, True), (0.0295, True),
                                          (0.0320, False), (0.0280, False)])
def test_printed_ripple_against_the_waveform(tree, tmp_path, capsys, kick, passes):
    # the same mean with a kick away from the printed 30 mV
    write_raw(tree / SKIP_RUN / "regulation.raw",
              skip_waves(EVENTS, kick=kick, base=2.990 - kick / 2))
    if passes:
        assert make(tree, tmp_path / "doc") == 0
    else:
        assert make(tree, tmp_path / "doc") == 1
        assert "ripple_pp = 30.0 mV" in capsys.readouterr().err


def test_run_record_label():
    assert Run("offset", "ss_1v08_0c_sample_4", "ss_1v08_0c", sample=4).label == \
        "offset/ss_1v08_0c_sample_4"
