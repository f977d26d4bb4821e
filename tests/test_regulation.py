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


def test_known_sawtooth():
    waves = skip_waves(EVENTS)
    result = regulation.figures(waves, 0.5e-6, 1, 1.0)
    # the window runs from the first to the last event, whole periods
    assert result["window_us"] == pytest.approx(9.0, rel=1e-3)
    assert result["window_matched"] == 1
    assert result["vplus_mean"] == pytest.approx(2.985 + 0.015, abs=2e-4)
    assert result["ripple_pp"] == pytest.approx(0.030, abs=2e-4)
    assert result["iq_noload_ua"] == pytest.approx(210.0, rel=1e-3)
    expected = 100 * 3.0 * 50e-6 / (1.2 * 210e-6)
    assert result["efficiency_pct"] == pytest.approx(expected, rel=1e-3)


def test_settle_skips_early_events():
    waves = skip_waves(EVENTS)
    result = regulation.figures(waves, 3.5e-6, 1, 1.0)
    assert result["window_us"] == pytest.approx(6.0, rel=1e-3)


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


def test_unmatched_ends_are_corrected_by_stored_energy():
    # V+ creeps up 2 mV/us, so the ends differ and stored energy rises
    waves = skip_waves(EVENTS[:4], ramp=2e3)
    result = regulation.figures(waves, 0.5e-6, 1, 1.0)
    assert result["window_matched"] == 0
    assert result["stored_energy_pct"] > 0
    # the output counts less against an input reduced by what was stored
    raw = regulation.average(waves["time"], waves["v(vplus)"] * 50e-6, EVENTS[0], EVENTS[3])
    uncorrected = 100 * raw / (1.2 * 210e-6)
    assert result["efficiency_pct"] > uncorrected


def test_capacitor_corner_scales_the_correction():
    waves = skip_waves(EVENTS[:4], ramp=2e3)
    low = regulation.figures(waves, 0.5e-6, 1, 0.9)
    high = regulation.figures(waves, 0.5e-6, 1, 1.1)
    assert high["stored_energy_pct"] == pytest.approx(low["stored_energy_pct"] * 1.1 / 0.9)


def test_drifting_window_gives_no_figure():
    with pytest.raises(MeasureError):
        regulation.figures(skip_waves(EVENTS, ramp=3e3), 0.5e-6, 1, 1.0)


def test_one_period_window_with_matched_ends():
    waves = skip_waves([6e-6, 7e-6, 37e-6], end=40e-6)
    result = regulation.figures(waves, 1.5e-6, 1, 1.0)
    assert result["window_us"] == pytest.approx(30.0, rel=1e-3)
    assert result["ripple_pp"] == pytest.approx(0.030, abs=2e-4)


def test_one_period_window_with_vmid_still_settling():
    waves = skip_waves([6e-6, 7e-6, 37e-6], end=40e-6)
    waves["v(xdut.vmid)"] = 2.1 - 200.0 * waves["time"]
    result = regulation.figures(waves, 1.5e-6, 1, 1.0)
    assert result["window_matched"] == 0
    # VMID gave up energy, so the supply delivered less than the circuit used
    assert result["stored_energy_pct"] < 0
    assert result["iq_noload_ua"] > 210.0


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


def test_one_period_window_with_unmatched_ends_gives_no_figure():
    waves = skip_waves([6e-6, 7e-6, 37e-6], end=40e-6, ramp=1e3)
    with pytest.raises(MeasureError):
        regulation.figures(waves, 1.5e-6, 1, 1.0)


def test_too_few_events_gives_no_figure():
    with pytest.raises(MeasureError):
        regulation.figures(skip_waves(EVENTS[:1]), 0.5e-6, 1, 1.0)


def test_no_calibration_gives_no_figure():
    waves = skip_waves(EVENTS)
    waves["v(cal_done)"][:] = 0
    with pytest.raises(MeasureError):
        regulation.figures(waves, 0.5e-6, 1, 1.0)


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


def test_missing_raw_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["regulation.py", str(tmp_path / "none.raw"),
                                     "--corner", "tt"])
    assert regulation.main() == 1
    assert "none.raw" in capsys.readouterr().err
