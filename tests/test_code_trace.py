import shutil
import subprocess

import numpy as np
import pytest

import code_trace
from code_trace import Decision
from rawfile import RawFileError, read_raw

PERIOD = 250e-9


def search(target, first_hold=4, after_done=5):
    """Decisions of a proper search towards the largest code not above target."""
    decisions = []
    code = 32
    hold = first_hold
    time = 0.0
    while True:
        search_bit = (code & -code).bit_length() - 1
        for _ in range(hold):
            decisions.append(Decision(time, code, int(code > target), 0))
            time += PERIOD
        code = code_trace.next_code(code, [d.dec for d in decisions[-hold:]])
        if search_bit == 0:
            break
        hold = code_trace.expected_hold(code)
    for _ in range(after_done):
        decisions.append(Decision(time, code, int(code > target), 1))
        time += PERIOD
    return decisions


def test_a_proper_search_has_no_invalid_step():
    findings, final, _ = code_trace.check(search(37))
    assert findings == []
    assert final == 37


def test_searches_to_both_ends_are_proper():
    for target in (0, 63, 31, 32):
        findings, final, _ = code_trace.check(search(target))
        assert findings == []
        assert final == target


def test_lost_code_is_counted():
    decisions = search(45)
    # every set bit falls to 0 at the sixth decision, as a flipped latch would
    for decision in decisions[6:]:
        decision.code = 0 if not decision.done else decision.code
    findings, _, _ = code_trace.check(decisions)
    assert len(findings) >= 1


def test_skipped_settle_is_counted():
    decisions = search(37)
    # drop one decision of the second code, so it is held once
    second = [i for i, d in enumerate(decisions) if d.code == 48]
    del decisions[second[0]]
    findings, _, _ = code_trace.check(decisions)
    assert any("held 1 decisions" in finding for finding in findings)


def test_bit_kept_against_the_decision_is_counted():
    decisions = search(37)
    # code 48 decides to clear; keep its bit instead
    for decision in decisions:
        if decision.code == 40:
            decision.code = 56
    findings, _, _ = code_trace.check(decisions)
    assert any("went to 56" in finding for finding in findings)


def test_majority_of_three_on_the_last_bits():
    assert code_trace.next_code(38, [0, 1, 0, 0]) == 39
    assert code_trace.next_code(38, [1, 0, 1, 1]) == 37
    assert code_trace.next_code(37, [1, 1, 0, 1]) == 36
    assert code_trace.next_code(37, [0, 0, 1, 0]) == 37
    assert code_trace.next_code(48, [0, 1]) == 40
    assert code_trace.next_code(48, [1, 0]) == 56


def test_change_after_done_is_counted():
    decisions = search(20)
    decisions[-2].code = 21
    findings, final, _ = code_trace.check(decisions)
    assert final == 20
    assert len(findings) == 2


def test_done_falling_is_counted():
    decisions = search(20)
    decisions[-1].done = 0
    findings, _, _ = code_trace.check(decisions)
    assert any("CAL_DONE fell" in finding for finding in findings)


def test_search_that_never_ends_fails():
    decisions = [d for d in search(37) if not d.done]
    with pytest.raises(ValueError):
        code_trace.check(decisions)


def test_no_clock_fails():
    with pytest.raises(ValueError):
        code_trace.check([])


def waves_for(codes, decs, done_from, vdd=1.2, shift=0.0):
    """Square comparator clock and logic levels, one code a period."""
    step = 1e-9
    time = np.arange(0, len(codes) * PERIOD, step)
    index = np.minimum((time // PERIOD).astype(int), len(codes) - 1)
    phase = (time % PERIOD) / PERIOD
    waves = {"time": time, "v(vdd)": np.full_like(time, vdd), "v(en)": np.full_like(time, vdd)}
    # clock rises at a quarter of each period, code changes at three quarters
    waves["v(xdut.ckc)"] = vdd * ((phase >= 0.25 + shift) & (phase < 0.75 + shift))
    code_index = np.where(phase >= 0.75, np.minimum(index + 1, len(codes) - 1), index)
    code = np.array(codes)[code_index]
    for bit in range(6):
        waves[f"v(xdut.t{bit})"] = vdd * ((code >> bit) & 1)
    waves["v(xdut.dec)"] = vdd * np.array(decs)[index]
    waves["v(cal_done)"] = vdd * (index >= done_from)
    return waves


def names():
    return {"vdd": "v(vdd)", "en": "v(en)", "done": "v(cal_done)", "ckc": "v(xdut.ckc)",
            "dec": "v(xdut.dec)", "trim": [f"v(xdut.t{bit})" for bit in reversed(range(6))]}


def test_sampling_takes_code_at_the_rising_clock():
    codes = [32, 32, 48, 48, 40, 40]
    decs = [0, 0, 1, 1, 0, 1]
    decisions = code_trace.sample_decisions(waves_for(codes, decs, 99), names(), PERIOD)
    assert [d.code for d in decisions] == codes
    assert [d.dec for d in decisions] == decs
    assert all(d.done == 0 for d in decisions)


def test_sampling_sees_done():
    codes = [5, 5, 5, 5]
    decisions = code_trace.sample_decisions(waves_for(codes, [0] * 4, 2), names(), PERIOD)
    assert [d.done for d in decisions] == [0, 0, 1, 1]


def run_ngspice(tmp_path, filetype):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = f"""raw known answer
v1 a 0 pwl(0 0 1u 2)
r1 a b 1k
r2 b 0 3k
.control
set filetype={filetype}
tran 0.1u 1u
write {tmp_path}/known.raw v(a) v(b)
.endc
.end
"""
    (tmp_path / "known.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", str(tmp_path / "known.sp")], check=True,
                   capture_output=True, cwd=tmp_path)
    return tmp_path / "known.raw"


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_raw_known_answer(tmp_path, filetype):
    waves = read_raw(run_ngspice(tmp_path, filetype))
    assert set(waves) == {"time", "v(a)", "v(b)"}
    # b is three quarters of a, which ramps to 2 V in 1 us
    assert waves["v(a)"][-1] == pytest.approx(2.0)
    assert np.allclose(waves["v(b)"], 0.75 * waves["v(a)"])
    assert waves["time"][-1] == pytest.approx(1e-6)


def test_cut_raw_fails(tmp_path):
    path = run_ngspice(tmp_path, "binary")
    data = path.read_bytes()
    path.write_bytes(data[:-20])
    with pytest.raises(RawFileError):
        read_raw(path)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n"
                    "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0\t0.0\n\tgarbage\n")
    with pytest.raises(RawFileError):
        read_raw(path)


def test_missing_vector_fails(tmp_path, monkeypatch, capsys):
    path = run_ngspice(tmp_path, "binary")
    monkeypatch.setattr("sys.argv", ["code_trace.py", str(path)])
    assert code_trace.main() == 1
    assert "no vector" in capsys.readouterr().err


def test_crossings_known_answer():
    from crossing import crossings
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    # a triangle through 1.0 crosses at every half step, rising first
    assert list(crossings(time, signal, 1.0)) == [0.5, 1.5, 2.5, 3.5]
    assert list(crossings(time, signal, 1.0, rising_only=True)) == [0.5, 2.5]
    # a level on the time points follows them
    assert list(crossings(time, signal, np.full(5, 0.5), rising_only=True)) == [0.25, 2.25]
