import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def run(tmp_path, cells):
    """Run the TAP charge deck on stand-in cells and return its figures and log."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    print(f"progress: TAP charge deck on {cells.name}")
    lines = (ROOT / "benches" / "tap_charge.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not line.startswith(".include cells/")]
    deck = [lines[0], f".lib {KIT}/models/cornerMOSlv.lib mos_tt", ".param vdd=1.2 vref=0.6 fclk=4e6",
            f".include {cells}"] + body
    (tmp_path / "tap.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n" + f"osdi {KIT}/osdi/psp103.osdi\n")
    result = subprocess.run(["ngspice", "-b", "tap.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.M)}
    return figures, result


def test_known_current(tmp_path):
    # 1 nA out of TAP, 250 ns periods, 480 kohm behind TAP, ratio 0.2
    figures, result = run(tmp_path, CASES / "tap_charge_standin.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    for case in ["skip", "pump"]:
        assert figures[f"{case}_charge_fc"] == pytest.approx(0.25, rel=0.01)
        assert figures[f"{case}_current_na"] == pytest.approx(1.0, rel=0.01)
        assert figures[f"{case}_mean_shift_mv"] == pytest.approx(-0.48, rel=0.01)
        assert figures[f"{case}_mean_vplus_mv"] == pytest.approx(-2.4, rel=0.01)
        assert figures[f"{case}_sampled_shift_mv"] == pytest.approx(-0.48, rel=0.01)
        assert figures[f"{case}_sampled_vplus_mv"] == pytest.approx(-2.4, rel=0.01)
        assert abs(figures[f"{case}_sampled_settle_uv"]) < 1.0
    assert figures["skip_dec_high"] == pytest.approx(0.0, abs=1e-3)
    assert figures["pump_dec_high"] == pytest.approx(1.0, abs=1e-3)


def test_missing_comparator(tmp_path):
    figures, result = run(tmp_path, CASES / "tap_charge_nocomparator.spice")
    assert "skip_charge_fc" not in figures
    assert "pump_sampled_shift_mv" not in figures
    assert result.returncode != 0 or re.search(r"(?im)^\s*error", result.stdout + result.stderr)
