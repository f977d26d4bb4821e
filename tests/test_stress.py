from pathlib import Path

import pytest

import stress

CASES = Path(__file__).parent / "cases"


def devices(blocks, path="xdut"):
    cells = stress.parse((CASES / "stress_pair.spice").read_text())
    return stress.expand(cells, "top", path, set(blocks), ["vdd", "0", "sig"])


def test_expands_ports_into_parent_nets():
    found = {name: nodes for name, kind, nodes in devices(["middle"])}
    assert found["xdut.xm.x1.xn"] == ["sig", "xdut.inner", "0", "0"]
    assert found["xdut.xm.x1.xp"] == ["sig", "xdut.inner", "vdd", "vdd"]
    assert found["xdut.xm.x1.xw"] == ["xdut.xm.x1.well", "vdd", "0"]


def test_only_chosen_blocks_are_measured():
    names = [name for name, _, _ in devices(["middle"])]
    assert "xdut.xo.xq" not in names
    names = [name for name, _, _ in devices(["other"])]
    assert names == ["xdut.xo.xq"]


def test_continuation_lines_are_joined():
    found = {name: nodes for name, _, nodes in devices(["other"])}
    assert found["xdut.xo.xq"] == ["vdd", "vdd", "0", "0"]


def test_stress_pairs_cover_every_terminal_pair():
    pairs = stress.stress_pairs(devices(["middle"]))
    assert ("0", "sig") in pairs
    assert ("sig", "xdut.inner") in pairs
    assert ("sig", "vdd") in pairs
    assert ("vdd", "xdut.inner") in pairs
    assert len(pairs) == len(set(pairs))


def test_junction_polarity_follows_device_type():
    pairs = stress.junction_pairs(devices(["middle"]))
    # NMOS: body above drain is forward
    assert ("0", "sig") in pairs
    # PMOS: drain above body is forward
    assert ("sig", "vdd") in pairs
    # isolated p-well above its isolation, substrate above isolation
    assert ("xdut.xm.x1.well", "vdd") in pairs
    assert ("0", "vdd") in pairs
    # Schottky substrate above its cathode
    assert ("0", "sig") in pairs
    assert ("vdd", "sig") not in pairs


def test_scripts_name_their_figures():
    saves, control, summary = stress.scripts(devices(["middle"]))
    assert "stress_ratio = $&stress_ratio" in control
    assert "forward_bias_max = $&forward_bias_max" in control
    assert "let window = time ge stress_from" in control
    assert ".save v(sig)" in saves
    assert summary.startswith("2 MOS devices")


def test_no_mos_fails():
    with pytest.raises(stress.NetlistError):
        stress.scripts([])


def test_unknown_subcircuit_fails():
    cells = stress.parse(".subckt top A\nx1 A mystery\n.ends\n")
    with pytest.raises(stress.NetlistError):
        stress.expand(cells, "top", "xdut", {"top"})


def test_wrong_bench_net_count_fails():
    cells = stress.parse((CASES / "stress_pair.spice").read_text())
    with pytest.raises(stress.NetlistError):
        stress.expand(cells, "top", "xdut", {"middle"}, ["vdd", "0"])


def test_wrong_pin_count_fails():
    text = ".subckt leaf A B\n.ends\n.subckt top A\nx1 A B C leaf\n.ends\n"
    with pytest.raises(stress.NetlistError):
        stress.expand(stress.parse(text), "top", "xdut", {"leaf"})


def test_inline_comments_are_dropped():
    text = ".subckt top A B\nxn A B B B sg13_lv_nmos w=1u ; gate on B\nxp A B A A sg13_lv_pmos $ pull-up\n.ends\n"
    found = stress.expand(stress.parse(text), "top", "xdut", {"top"}, ["a", "b"])
    assert [kind for _, kind, _ in found] == ["sg13_lv_nmos", "sg13_lv_pmos"]


def test_nested_subcircuit_is_read():
    text = (".subckt outer A B\n.subckt inner P Q\nxn P Q Q Q sg13_lv_nmos\n.ends inner\n"
            "x1 A B inner\n.ends outer\n")
    cells = stress.parse(text)
    found = stress.expand(cells, "outer", "xdut", {"outer"}, ["a", "b"])
    assert found == [("xdut.x1.xn", "sg13_lv_nmos", ["a", "b", "b", "b"])]


def test_duplicate_subcircuit_fails():
    with pytest.raises(stress.NetlistError):
        stress.parse(".subckt a P\n.ends\n.subckt a P\n.ends\n")


def test_unclosed_subcircuit_fails():
    with pytest.raises(stress.NetlistError):
        stress.parse(".subckt top A\nx1 A B sg13_lv_nmos\n")


def test_missing_file_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["stress.py", str(tmp_path / "none.spice"), "--top", "top",
                                     "--path", "xdut", "--nets", "a", "--blocks", "top",
                                     "--output", str(tmp_path / "out")])
    assert stress.main() == 1
