import numpy as np
import pytest

import regulation
from regulation import MeasureError


def skip_waves(event_times, kick=0.030, base=2.985, iload=50e-6, isupply=210e-6,
               vdd=1.2, vmid=2.1, end=20e-6, ramp=None):
    """Sawtooth V+: each pump event kicks it up, a linear droop brings it back."""
    time = np.arange(0, end, 1e-9)
    vplus = np.full_like(time, base)
    bounds = list(event_times) + [event_times[-1] + 1e-6]
    for first, second in zip(bounds[:-1], bounds[1:]):
        inside = (time >= first) & (time < second)
        vplus[inside] = base + kick - kick * (time[inside] - first) / (second - first)
    later = time >= bounds[-1]
    vplus[later] = base
    if ramp is not None:
        vplus = vplus + ramp * time
    # P1 toggles at each event
    level = np.zeros_like(time)
    for index, event in enumerate(event_times):
        level[time >= event] = (index + 1) % 2
    return {
        "time": time,
        "v(vdd)": np.full_like(time, vdd),
        "v(vplus)": vplus,
        "v(xdut.vmid)": np.full_like(time, vmid),
        "i(vsup)": np.full_like(time, -isupply),
        "i(vload_sense)": np.full_like(time, iload),
        "v(cal_done)": vdd * (time > 5e-6),
        "v(xdut.p1)": vdd * level,
    }


EVENTS = [6e-6 + 1e-6 * k for k in range(10)]

# record_events of the deck with and without load
LOADED = 20
UNLOADED = 3


def event_times(waves):
    """Pump events as the script finds them, half a sample before the nominal times."""
    return regulation.crossings(waves["time"], waves["v(xdut.p1)"], 0.6)


def lower_periods(waves, first, last, step):
    """Move V+ down by step over the periods that start between first and last."""
    time = waves["time"]
    waves["v(vplus)"][(time >= first) & (time < last)] -= step
    return waves


# ---- Level and ripple over the record --------------------------------------

def test_known_sawtooth():
    waves = skip_waves(EVENTS)
    # a dip after the last event counts in the ripple only
    waves["v(vplus)"][waves["time"] > 16.5e-6] = 2.975
    result = regulation.figures(waves, 5.5e-6, UNLOADED, 1.0)
    assert result["vplus_mean"] == pytest.approx(2.985 + 0.015, abs=2e-4)
    assert result["ripple_pp"] == pytest.approx(0.040, abs=2e-4)
    assert result["record_events_found"] == 10
    assert result["record_us"] == pytest.approx(20.0 - 5.5, abs=2e-3)
    # the window runs from the first to the last event, whole periods
    assert result["window_us"] == pytest.approx(9.0, rel=1e-3)
    assert result["window_events"] == 9
    assert result["window_matched"] == 1
    assert result["events_per_us"] == pytest.approx(1.0, rel=1e-3)
    assert result["iq_noload_ua"] == pytest.approx(210.0, rel=1e-3)
    expected = 100 * 3.0 * 50e-6 / (1.2 * 210e-6)
    assert result["efficiency_pct"] == pytest.approx(expected, rel=1e-3)


def test_record_from_skips_early_events():
    result = regulation.figures(skip_waves(EVENTS), 8.5e-6, UNLOADED, 1.0)
    assert result["record_events_found"] == 7
    assert result["window_us"] == pytest.approx(6.0, rel=1e-3)


def test_record_starts_at_the_first_event_after_record_from():
    # the periods from 8 us and 9 us sit 6 mV low, so no matched window holds them
    waves = lower_periods(skip_waves(EVENTS), 8e-6, 10e-6, 0.006)
    result = regulation.figures(waves, 7.5e-6, UNLOADED, 1.0)
    assert result["record_events_found"] == 8
    assert result["vplus_mean"] == pytest.approx(3.000 - 0.006 * 2 / 7, abs=1e-4)
    assert result["ripple_pp"] == pytest.approx(0.036, abs=2e-4)
    assert result["window_us"] == pytest.approx(4.0, rel=1e-3)


def test_event_at_record_from_counts():
    waves = skip_waves(EVENTS)
    third = event_times(waves)[2]
    result = regulation.figures(waves, third, 8, 1.0)
    assert result["record_events_found"] == 8
    with pytest.raises(MeasureError, match="7 pump events"):
        regulation.figures(waves, third + 1e-12, 8, 1.0)


def test_middle_event_in_both_orders():
    assert regulation.middle_event(np.array([0.0, 1.0, 4.0, 10.0]), 0.0, 10.0) == 4.0
    assert regulation.middle_event(np.array([0.0, 6.0, 9.0, 10.0]), 0.0, 10.0) == 6.0
    assert regulation.middle_event(np.array([0.0, 10.0]), 0.0, 10.0) is None


@pytest.mark.parametrize("ramp, passes", [(1.0e3, True), (-1.0e3, True),
                                          (1.5e3, False), (-1.5e3, False)])
def test_halves_of_the_record(ramp, passes):
    # nine events split at 10 us, so the halves differ by ramp x 4 us
    waves = skip_waves(EVENTS[:9], ramp=ramp)
    if passes:
        regulation.figures(waves, 5.5e-6, UNLOADED, 1.0)
    else:
        with pytest.raises(MeasureError, match="halves"):
            regulation.figures(waves, 5.5e-6, UNLOADED, 1.0)


def test_drifting_record_gives_no_figure():
    with pytest.raises(MeasureError, match="halves"):
        regulation.figures(skip_waves(EVENTS, ramp=3e3), 5.5e-6, UNLOADED, 1.0)


def test_record_of_two_skip_periods_without_load():
    # a catch-up event at CAL_DONE, then two skip periods of 15 us
    waves = skip_waves([6e-6, 21e-6, 36e-6], end=40e-6)
    result = regulation.figures(waves, 5e-6, UNLOADED, 1.0)
    assert result["vplus_mean"] == pytest.approx(3.000, abs=2e-4)
    assert result["ripple_pp"] == pytest.approx(0.030, abs=2e-4)
    assert result["window_us"] == pytest.approx(30.0, rel=1e-3)


def test_drifting_record_without_load_gives_no_figure():
    waves = skip_waves([6e-6, 21e-6, 36e-6], end=40e-6, ramp=1e3)
    with pytest.raises(MeasureError, match="halves"):
        regulation.figures(waves, 5e-6, UNLOADED, 1.0)


@pytest.mark.parametrize("record_from, passes", [(7.5e-6, True), (8.5e-6, False)])
def test_events_with_load(record_from, passes):
    # 22 events from 6 us, so 20 or 19 of them are in the record
    waves = skip_waves([6e-6 + 1e-6 * k for k in range(22)], end=30e-6)
    if passes:
        assert regulation.figures(waves, record_from, LOADED, 1.0)["record_events_found"] == 20
    else:
        with pytest.raises(MeasureError, match="19 pump events"):
            regulation.figures(waves, record_from, LOADED, 1.0)


@pytest.mark.parametrize("record_from, passes", [(5e-6, True), (6.5e-6, False)])
def test_events_without_load(record_from, passes):
    waves = skip_waves([6e-6, 21e-6, 36e-6], end=40e-6)
    if passes:
        assert regulation.figures(waves, record_from, UNLOADED, 1.0)["record_events_found"] == 3
    else:
        with pytest.raises(MeasureError, match="2 pump events"):
            regulation.figures(waves, record_from, UNLOADED, 1.0)


def test_record_of_one_period_gives_no_figure():
    waves = skip_waves([6e-6, 21e-6], end=40e-6)
    with pytest.raises(MeasureError, match="halves"):
        regulation.figures(waves, 5e-6, 2, 1.0)


def test_no_calibration_gives_no_figure():
    waves = skip_waves(EVENTS)
    waves["v(cal_done)"][:] = 0
    with pytest.raises(MeasureError):
        regulation.figures(waves, 5.5e-6, UNLOADED, 1.0)


def test_record_before_calibration_gives_no_figure():
    with pytest.raises(MeasureError, match="before CAL_DONE"):
        regulation.figures(skip_waves(EVENTS), 4.5e-6, UNLOADED, 1.0)


# ---- Matched window for the energy balance ---------------------------------

def test_window_feeds_efficiency_and_supply_current():
    # the supply draws 400 uA until 10 us, in the low periods outside the window
    waves = lower_periods(skip_waves(EVENTS), 8e-6, 10e-6, 0.006)
    waves["i(vsup)"][waves["time"] < 10e-6 - 0.5e-9] = -400e-6
    result = regulation.figures(waves, 7.5e-6, UNLOADED, 1.0)
    assert result["window_us"] == pytest.approx(4.0, rel=1e-3)
    assert result["window_matched"] == 1
    assert result["iq_noload_ua"] == pytest.approx(210.0, rel=1e-3)
    expected = 100 * 3.0 * 50e-6 / (1.2 * 210e-6)
    assert result["efficiency_pct"] == pytest.approx(expected, rel=1e-3)
    # the level still comes from the whole record
    assert result["vplus_mean"] < 3.000 - 1e-3


def test_longest_matched_span_in_both_orders():
    events = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    levels = np.array([3.000, 3.010, 3.0002, 3.020, 3.0005])
    flat = np.zeros(5)
    window = regulation.choose_window(events, levels, flat, 0.0, 1)
    assert (window.start, window.end, window.matched) == (1.0, 5.0, True)
    window = regulation.choose_window(events, levels[::-1].copy(), flat, 0.0, 1)
    assert (window.start, window.end, window.matched) == (1.0, 5.0, True)


def test_vmid_must_match_too():
    events = np.array([1.0, 2.0, 3.0])
    vplus = np.array([3.0, 3.0, 3.0])
    vmid = np.array([2.1, 2.1005, 2.105])
    window = regulation.choose_window(events, vplus, vmid, 0.0, 1)
    assert (window.start, window.end) == (1.0, 2.0)


def test_vplus_matched_ends_come_after_both_matched():
    events = np.array([1.0, 2.0, 3.0, 4.0])
    vplus = np.array([3.0, 3.0, 3.0, 3.0])
    vmid = np.array([2.1, 2.1, 2.09, 2.08])
    window = regulation.choose_window(events, vplus, vmid, 0.0, 1)
    assert (window.start, window.end, window.matched) == (1.0, 2.0, True)
    window = regulation.choose_window(events, vplus, vmid[::-1].copy(), 0.0, 1)
    assert (window.start, window.end, window.matched) == (3.0, 4.0, True)
    window = regulation.choose_window(events, vplus, np.array([2.1, 2.0, 1.9, 1.8]), 0.0, 1)
    assert (window.start, window.end, window.matched, window.vplus_matched) == (1.0, 4.0, False, True)


def test_unmatched_ends_are_corrected_by_stored_energy():
    # V+ creeps up 2 mV/us, so the ends differ and stored energy rises
    waves = skip_waves(EVENTS[:4], ramp=2e3)
    result = regulation.figures(waves, 5.5e-6, UNLOADED, 1.0)
    assert result["window_matched"] == 0
    assert result["stored_energy_pct"] > 0
    # the output counts less against an input reduced by what was stored
    raw = regulation.average(waves["time"], waves["v(vplus)"] * 50e-6, EVENTS[0], EVENTS[3])
    uncorrected = 100 * raw / (1.2 * 210e-6)
    assert result["efficiency_pct"] > uncorrected


def test_capacitor_corner_scales_the_correction():
    waves = skip_waves(EVENTS[:4], ramp=2e3)
    low = regulation.figures(waves, 5.5e-6, UNLOADED, 0.9)
    high = regulation.figures(waves, 5.5e-6, UNLOADED, 1.1)
    assert high["stored_energy_pct"] == pytest.approx(low["stored_energy_pct"] * 1.1 / 0.9)


def test_vmid_still_settling_without_load():
    waves = skip_waves([6e-6, 21e-6, 36e-6], end=40e-6)
    waves["v(xdut.vmid)"] = 2.1 - 200.0 * waves["time"]
    result = regulation.figures(waves, 5e-6, UNLOADED, 1.0)
    assert result["window_matched"] == 0
    # VMID gave up energy, so the supply delivered less than the circuit used
    assert result["stored_energy_pct"] < 0
    assert result["iq_noload_ua"] > 210.0


def test_corner_cap_scale(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "slow"\ncap = "bcs"\n'
                      '[[corner]]\nname = "odd"\ncap = "nokit"\n')
    assert regulation.corner_cap_scale(limits, "tt") == 1.0
    assert regulation.corner_cap_scale(limits, "slow") == 0.9
    with pytest.raises(MeasureError):
        regulation.corner_cap_scale(limits, "odd")
    with pytest.raises(MeasureError):
        regulation.corner_cap_scale(limits, "missing")


# ---- Deck log --------------------------------------------------------------

LOG = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
       "cal_done_at         =  5.000500e-06\n"
       "cal_done_us = 5.0005\n"
       "record_from_us = 5.5\n"
       "record_events = 3\n"
       "ngspice-45 done\n")


def test_log_gives_the_record(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace("= 5.5\n", "= 8.00050\n").replace("= 3\n", "= 2.000000e+01\n"))
    record_from, count = regulation.read_log(log)
    assert record_from == pytest.approx(8.0005e-6, rel=1e-12)
    assert count == 20


@pytest.mark.parametrize("line", ["record_from_us = 5.5\n", "record_events = 3\n"])
def test_log_without_a_line_fails(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace(line, ""))
    with pytest.raises(MeasureError, match=line.split()[0]):
        regulation.read_log(log)


@pytest.mark.parametrize("old, new", [("= 5.5\n", "= 5.5.5\n"), ("= 5.5\n", "=\n"),
                                      ("= 5.5\n", "= -5.5\n"), ("= 5.5\n", "= nan\n"),
                                      ("= 3\n", "= 3.5\n"), ("= 3\n", "= 0\n"),
                                      ("= 3\n", "= three\n")])
def test_garbled_log_line_fails(tmp_path, old, new):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace(old, new))
    with pytest.raises(MeasureError):
        regulation.read_log(log)


def test_line_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG + "record_events = 20\n")
    with pytest.raises(MeasureError, match="twice"):
        regulation.read_log(log)


# ---- Command line ----------------------------------------------------------

@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    """A run folder with its log and limits; read_raw hands back a sawtooth."""
    (tmp_path / "run.log").write_text(LOG)
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\n')
    waves = skip_waves(EVENTS)
    read = []
    monkeypatch.setattr(regulation, "read_raw", lambda path: read.append(str(path)) or waves)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    return tmp_path, waves, read


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in text.splitlines() if " = " in line}


def run_main(folder, *extra):
    return regulation.main([str(folder / "regulation.raw"), "--limits", str(folder / "limits.toml"),
                            "--corner", "tt", *extra])


def test_main_prints_every_figure(run_folder, capsys):
    folder, _, read = run_folder
    assert run_main(folder) == 0
    figures = printed(capsys.readouterr().out)
    assert read == [str(folder / "regulation.raw")]
    assert list(figures) == ["vplus_mean", "ripple_pp", "iq_noload_ua", "efficiency_pct",
                             "record_us", "record_events_found", "window_us", "window_events",
                             "window_matched", "stored_energy_pct", "events_per_us"]
    assert figures["vplus_mean"] == pytest.approx(3.000, abs=2e-4)
    assert figures["record_events_found"] == 10


def test_main_reads_the_signoff_folder(run_folder, monkeypatch, capsys):
    folder, _, read = run_folder
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert regulation.main(["--limits", str(folder / "limits.toml"), "--corner", "tt"]) == 0
    assert read == [str(folder / "regulation.raw")]
    assert str(folder / "run.log") in capsys.readouterr().out


def test_main_takes_a_log_path(run_folder, tmp_path_factory, capsys):
    folder, _, _ = run_folder
    other = tmp_path_factory.mktemp("other") / "whole.log"
    other.write_text(LOG.replace("= 5.5\n", "= 8.5\n"))
    (folder / "run.log").unlink()
    assert run_main(folder, "--log", str(other)) == 0
    assert printed(capsys.readouterr().out)["record_events_found"] == 7


def test_main_without_a_log_fails(run_folder, capsys):
    folder, _, _ = run_folder
    (folder / "run.log").unlink()
    assert run_main(folder) == 1
    captured = capsys.readouterr()
    assert "run.log" in captured.err
    assert "vplus_mean" not in captured.out


@pytest.mark.parametrize("old, new", [("record_events = 3\n", ""),
                                      ("record_from_us = 5.5", "record_from_us = 5,5")])
def test_main_with_a_bad_log_fails(run_folder, capsys, old, new):
    folder, _, _ = run_folder
    (folder / "run.log").write_text(LOG.replace(old, new))
    assert run_main(folder) == 1
    captured = capsys.readouterr()
    assert "record_" in captured.err
    assert "vplus_mean" not in captured.out


def test_main_with_too_few_events_fails(run_folder, capsys):
    folder, _, _ = run_folder
    (folder / "run.log").write_text(LOG.replace("record_events = 3", "record_events = 20"))
    assert run_main(folder) == 1
    captured = capsys.readouterr()
    assert "10 pump events" in captured.err
    assert "vplus_mean" not in captured.out


def test_missing_raw_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(LOG)
    monkeypatch.setattr("sys.argv", ["regulation.py", str(tmp_path / "none.raw"),
                                     "--corner", "tt"])
    assert regulation.main() == 1
    assert "none.raw" in capsys.readouterr().err
