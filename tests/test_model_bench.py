import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)


def environment(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text("* no models needed\n")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}


def divider(tmp_path, netlist):
    """Run the model bench's divider deck on a netlist and return its run."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    print(f"progress: divider deck on {netlist.name}")
    deck = model.own_deck("divider known answer", environment(tmp_path, netlist), model.DIVIDER_DECK)
    run = model.Run("divider", deck, tmp_path)
    run.start()
    run.process.wait()
    run.finish()
    return run


def test_divider_known_answer(tmp_path):
    # five ideal 600 kohm units
    run = divider(tmp_path, CASES / "tap_charge_standin.spice")
    ratio, unit = model.need(run, "divider_ratio", "divider_unit_ohm")
    assert ratio == pytest.approx(0.2, rel=1e-6)
    assert unit == pytest.approx(600e3, rel=1e-6)


def test_divider_missing(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no divider\n")
    with pytest.raises(model.BenchError):
        run = divider(tmp_path, netlist)
        model.need(run, "divider_ratio", "divider_unit_ohm")


def project(tmp_path, include_text):
    (tmp_path / "benches").mkdir()
    (tmp_path / "build").mkdir()
    (tmp_path / "benches" / "deck.sp").write_text(
        "deck with a co-simulation\n.include build/logic.spice\n.param iload=1u\n.end\n")
    (tmp_path / "build" / "logic.spice").write_text(include_text)


def test_root_replaced_by_a_lowercase_link(tmp_path, monkeypatch):
    print("progress: $ROOT in an include")
    project(tmp_path, '.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/Logic.vvp"]\n')
    (tmp_path / "build" / "Logic.vvp").write_text("program")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    run_folder = tmp_path / "Run" / "whole"
    deck = model.from_template("benches/deck.sp", environment(tmp_path, tmp_path / "cells.spice"),
                               {"iload": "50u"}, folder=run_folder)
    copy = run_folder / "logic.spice"
    assert f".include {copy}" in deck.splitlines()
    # ngspice lowercases model strings, so the copy names a lowercase link beside it
    assert 'sim_args=["./root_logic.vvp"]' in copy.read_text()
    assert (run_folder / "root_logic.vvp").resolve() == tmp_path / "build" / "Logic.vvp"
    assert "$ROOT" not in copy.read_text()
    assert ".param iload=50u" in deck.splitlines()


def test_root_naming_a_missing_file(tmp_path, monkeypatch):
    project(tmp_path, 'sim_args=["$ROOT/build/logic.vvp"]\n')
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(model.BenchError):
        model.from_template("benches/deck.sp", environment(tmp_path, tmp_path / "cells.spice"),
                            folder=tmp_path / "run")


def test_plain_include_not_copied(tmp_path, monkeypatch):
    project(tmp_path, "* nothing rooted\n")
    monkeypatch.setattr(model, "ROOT", tmp_path)
    deck = model.from_template("benches/deck.sp", environment(tmp_path, tmp_path / "cells.spice"),
                               folder=tmp_path / "run")
    assert f".include {tmp_path / 'build' / 'logic.spice'}" in deck.splitlines()
    assert not (tmp_path / "run").exists()


def test_root_without_folder(tmp_path, monkeypatch):
    project(tmp_path, 'sim_args=["$ROOT/build/logic.vvp"]\n')
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(model.BenchError):
        model.from_template("benches/deck.sp", environment(tmp_path, tmp_path / "cells.spice"))


def test_missing_include(tmp_path, monkeypatch):
    project(tmp_path, "")
    (tmp_path / "build" / "logic.spice").unlink()
    monkeypatch.setattr(model, "ROOT", tmp_path)
    with pytest.raises(model.BenchError):
        model.from_template("benches/deck.sp", environment(tmp_path, tmp_path / "cells.spice"),
                            folder=tmp_path / "run")


def test_no_record_gives_no_figures(tmp_path, monkeypatch):
    # a whole-circuit folder without its raw file or log
    print("progress: whole-circuit figures from an empty run folder")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    run = model.Run("whole", "", tmp_path)
    run.folder.mkdir()
    assert model.regulation_post(run) == {}
