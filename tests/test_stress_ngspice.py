import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import stress

CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def run(tmp_path, signal):
    """Simulate the known cell with one drain waveform and return the figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    cells = stress.parse((CASES / "stress_known.spice").read_text())
    devices = stress.expand(cells, "known", "xdut", {"known"}, ["sig", "gate", "0", "vdd"])
    saves, control, _ = stress.scripts(devices)
    (tmp_path / "probe.save").write_text(saves)
    (tmp_path / "probe.ctl").write_text(control)
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\n" + f"osdi {KIT}/osdi/psp103.osdi\n")
    deck = f"""stress known answer
.lib {KIT}/models/cornerMOShv.lib mos_tt
.include {CASES}/stress_known.spice
.include probe.save
vdd vdd 0 1.2
vgate gate 0 0.5
vsig sig 0 pwl({signal})
xdut sig gate 0 vdd known
.control
tran 10n 4u
let stress_from = 0.8u
let vdd_nominal = 1.2
source probe.ctl
.endc
.end
"""
    (tmp_path / "known.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert "stress_ratio" in figures, result.stdout + result.stderr
    run.named = re.findall(r"^stress: (\S+) to (\S+) reaches (\S+) V$", result.stdout, re.M)
    return float(figures["stress_ratio"]), float(figures["forward_bias_max"])


def test_largest_pair_is_drain_to_source(tmp_path):
    # The 3 V spike lies before the window and must not count.
    ratio, forward = run(tmp_path, "0 0 0.5u 3.0 0.6u 0 1u 0 2u 2.0 3u 0 4u 0")
    assert ratio == pytest.approx(2.0 / 1.2, rel=2e-3)
    assert forward == pytest.approx(0.8, abs=2e-3)
    # the worst pair is named, and only pairs near it
    assert [(first, second) for first, second, _ in run.named] == [("0", "sig")], run.named
    assert all(float(volts) >= 0.99 * 2.0 for _, _, volts in run.named)


def test_largest_pair_is_drain_to_supply(tmp_path):
    ratio, forward = run(tmp_path, "0 0 1u 0 2u -0.9 3u 1.5 4u 0")
    assert ratio == pytest.approx(2.1 / 1.2, rel=2e-3)
    assert forward == pytest.approx(0.9, abs=2e-3)


def test_missing_probe_fails(tmp_path):
    # A script measured against a run without the saved node must not pass.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "probe.ctl").write_text(
        ".control\nlet window = time ge 0\nlet x = vecmax(v(nowhere) * window)\n"
        'echo "stress_ratio = $&x"\n.endc\n')
    (tmp_path / "bare.sp").write_text(
        "bare\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\nsource probe.ctl\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "bare.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert not re.search(r"^stress_ratio = [-0-9.e+]+$", result.stdout, re.M)
