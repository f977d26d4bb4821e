# Kit rule script tests

import contextlib
import io
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import kit_rules

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "kit_rules.py"
FIGURE = re.compile(r"^kit_rules\.(\w+) = (\S+)$")


def write_gds(path, shapes, top="dut", child=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*kit_rules.LAYERS[layer])).insert(db.DBox(*box))

    # Place child shapes one level down, moved by an offset
    if child:
        offset, child_shapes = child
        sub = layout.create_cell("sub")
        for layer, box in child_shapes:
            sub.shapes(layout.layer(*kit_rules.LAYERS[layer])).insert(db.DBox(*box))
        cell.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(*offset)))
    layout.write(str(path))
    return path


def run(path, top="dut"):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        status = kit_rules.main([str(path), top])
    text = output.getvalue()
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return status, figures, text


def measure(tmp_path, name, shapes, child=None):
    status, figures, text = run(write_gds(tmp_path / f"{name}.gds", shapes, child=child))
    assert status == 0, text
    return figures, text


def tie(x0, y0, x1, y1):
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    return [("Activ", (x0, y0, x1, y1)), ("pSD", (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)),
            ("Cont", (cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08))]


def nplus(x0, y0, x1, y1):
    return [("Activ", (x0, y0, x1, y1))]


# tie at x -1..0, y 0..1, so an N+ area over the same y span reaching x lies x from it
TIE = tie(-1.0, 0.0, 0.0, 1.0)


@pytest.mark.parametrize("reach, violations", [(19.99, 0), (20.1, 1)])
def test_lu_b_limit(tmp_path, reach, violations):
    print(f"LU.b: N+ reaching {reach} um from the tie")
    figures, _ = measure(tmp_path, "lu_b", TIE + nplus(5.0, 0.0, reach, 1.0))
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_worst_um"] == pytest.approx(reach, abs=0.002)


@pytest.mark.parametrize("right, left", [(19.0, 19.5), (19.5, 19.0), (20.1, 20.3), (20.3, 20.1)])
def test_lu_b_takes_the_farthest_area(tmp_path, right, left):
    print(f"LU.b: N+ areas {right} um right and {left} um left of the tie")
    shapes = TIE + nplus(5.0, 0.0, right, 1.0) + nplus(-1.0 - left, 0.0, -6.0, 1.0)
    figures, _ = measure(tmp_path, "two_areas", shapes)
    assert figures["lu_b_worst_um"] == pytest.approx(max(right, left), abs=0.002)
    assert figures["lu_b_violations"] == sum(distance > 20.0 for distance in (right, left))


def test_lu_b_diagonal_distance(tmp_path):
    print("LU.b: N+ corner 14 um right and 14 um up from the tie corner")
    figures, _ = measure(tmp_path, "diagonal", TIE + nplus(5.0, 5.0, 14.0, 15.0))
    assert figures["lu_b_worst_um"] == pytest.approx(14.0 * 2 ** 0.5, abs=0.002)
    assert figures["lu_b_violations"] == 0


def test_lu_b_ignores_n_plus_in_nwell(tmp_path):
    print("LU.b: far N+ inside NWell is left out")
    shapes = TIE + nplus(5.0, 0.0, 10.0, 1.0) + nplus(40.0, 0.0, 45.0, 1.0)
    shapes += [("NWell", (39.0, -1.0, 46.0, 2.0))]
    figures, _ = measure(tmp_path, "nwell", shapes)
    assert figures["lu_b_worst_um"] == pytest.approx(10.0, abs=0.002)
    assert figures["lu_b_violations"] == 0


def test_lu_b_tie_needs_a_contact(tmp_path):
    print("LU.b: P+ area without a contact is no tie")
    shapes = [entry for entry in TIE if entry[0] != "Cont"] + nplus(5.0, 0.0, 10.0, 1.0)
    figures, text = measure(tmp_path, "no_contact", shapes)
    assert figures["lu_b_violations"] == 1
    assert "lu_b_worst_um = inf" in text


def test_lu_b_ring_keeps_its_hole(tmp_path):
    print("LU.b: N+ in the middle of a 60 um guard ring")
    ring = tie(0.0, 0.0, 60.0, 1.0) + tie(0.0, 59.0, 60.0, 60.0)
    ring += tie(0.0, 1.0, 1.0, 59.0) + tie(59.0, 1.0, 60.0, 59.0)
    figures, _ = measure(tmp_path, "ring", ring + nplus(29.5, 29.5, 30.5, 30.5))
    assert figures["lu_b_worst_um"] == pytest.approx(29.0, abs=0.002)
    assert figures["lu_b_violations"] == 1


def test_lu_b_reads_subcells(tmp_path):
    print("LU.b: tie drawn in a subcell")
    child = ((-10.0, 0.0), TIE)
    figures, _ = measure(tmp_path, "hierarchy", nplus(-5.0, 0.0, 5.0, 1.0), child=child)
    assert figures["lu_b_worst_um"] == pytest.approx(15.0, abs=0.002)


def line_pair(layer, width, run, space, neighbour=0.2):
    """A line of the given width and run, and a longer neighbour beside it."""
    return [(layer, (0.0, 0.0, width, run)),
            (layer, (width + space, -1.0, width + space + neighbour, run + 1.0))]


@pytest.mark.parametrize("layer, rule", [("Metal2", "m2_e"), ("Metal3", "m3_e"),
                                         ("Metal4", "m4_e"), ("Metal5", "m5_e")])
@pytest.mark.parametrize("space, violations", [(0.23, 1), (0.24, 0)])
def test_metal_e_space(tmp_path, layer, rule, space, violations):
    print(f"{rule}: 0.4 um line, 1.5 um run, {space} um space")
    figures, _ = measure(tmp_path, rule, line_pair(layer, 0.4, 1.5, space))
    assert figures[f"{rule}_violations"] == violations
    assert figures[f"{rule}_min_space_um"] == pytest.approx(space, abs=0.0005)
    assert figures["metal_spacing_violations"] == violations


@pytest.mark.parametrize("space, violations", [(0.21, 1), (0.22, 0)])
def test_metal1_e_space(tmp_path, space, violations):
    print(f"m1_e: 0.31 um line, 1.5 um run, {space} um space")
    figures, _ = measure(tmp_path, "m1_e", line_pair("Metal1", 0.31, 1.5, space))
    assert figures["m1_e_violations"] == violations
    assert figures["m1_e_min_space_um"] == pytest.approx(space, abs=0.0005)


@pytest.mark.parametrize("layer, rule, width", [("Metal1", "m1_e", 0.3), ("Metal2", "m2_e", 0.39)])
def test_narrow_line_needs_no_wide_space(tmp_path, layer, rule, width):
    print(f"{rule}: {width} um line is not wide")
    figures, text = measure(tmp_path, "narrow", line_pair(layer, width, 5.0, 0.21))
    assert figures[f"{rule}_violations"] == 0
    assert "nothing within" in text


@pytest.mark.parametrize("run, violations", [(0.99, 0), (1.0, 0), (1.01, 1)])
def test_parallel_run_limit(tmp_path, run, violations):
    print(f"m2_e: 0.4 um line, {run} um run, 0.23 um space")
    figures, _ = measure(tmp_path, "run", line_pair("Metal2", 0.4, run, 0.23))
    assert figures["m2_e_violations"] == violations


@pytest.mark.parametrize("first, second", [(0.22, 0.23), (0.23, 0.22)])
def test_metal_e_takes_the_closest(tmp_path, first, second):
    print(f"m2_e: spaces {first} and {second} um")
    shapes = line_pair("Metal2", 0.4, 1.5, first)
    shapes += [(layer, (x0, y0 + 10.0, x1, y1 + 10.0))
               for layer, (x0, y0, x1, y1) in line_pair("Metal2", 0.4, 1.5, second)]
    figures, _ = measure(tmp_path, "closest", shapes)
    assert figures["m2_e_violations"] == 2
    assert figures["m2_e_min_space_um"] == pytest.approx(0.22, abs=0.0005)


def test_two_wide_lines_count_once(tmp_path):
    print("m2_e: two 0.4 um lines, 1.5 um run, 0.23 um space")
    shapes = [("Metal2", (0.0, 0.0, 0.4, 1.5)), ("Metal2", (0.63, 0.0, 1.03, 1.5))]
    figures, _ = measure(tmp_path, "wide_pair", shapes)
    assert figures["m2_e_violations"] == 1
    assert figures["m2_e_min_space_um"] == pytest.approx(0.23, abs=0.0005)


def test_stem_of_a_wide_line_is_no_neighbour(tmp_path):
    print("m2_e: 0.2 um stem leaving a 0.4 um line")
    shapes = [("Metal2", (0.0, 0.0, 0.4, 3.0)), ("Metal2", (0.4, 1.0, 2.4, 1.2))]
    figures, _ = measure(tmp_path, "stem", shapes)
    assert figures["m2_e_violations"] == 0


@pytest.mark.parametrize("layer, rule", [("Metal1", "m1"), ("Metal3", "m3")])
@pytest.mark.parametrize("width, space, violations", [(11.0, 0.59, 1), (11.0, 0.6, 0),
                                                      (10.0, 0.59, 0)])
def test_metal_f_space(tmp_path, layer, rule, width, space, violations):
    print(f"{rule}_f: {width} um lines, 11 um run, {space} um space")
    shapes = [(layer, (0.0, 0.0, width, 11.0)),
              (layer, (width + space, 0.0, 2 * width + space, 11.0))]
    figures, _ = measure(tmp_path, f"{rule}_f", shapes)
    assert figures[f"{rule}_f_violations"] == violations
    assert figures[f"{rule}_e_violations"] == 0


@pytest.mark.parametrize("space, run, violations", [(4.9, 51.0, 1), (5.0, 51.0, 0),
                                                    (4.9, 49.9, 0)])
def test_topmetal2_space(tmp_path, space, run, violations):
    print(f"tm2_br: 5.1 um line, {run} um run, {space} um space")
    figures, _ = measure(tmp_path, "tm2", line_pair("TopMetal2", 5.1, run, space, neighbour=2.0))
    assert figures["tm2_br_violations"] == violations


def test_topmetal2_inside_ind_is_left_out(tmp_path):
    print("tm2_br: 4.9 um space inside IND")
    shapes = line_pair("TopMetal2", 5.1, 51.0, 4.9, neighbour=2.0)
    shapes += [("IND", (-1.0, -2.0, 13.0, 53.0))]
    figures, _ = measure(tmp_path, "ind", shapes)
    assert figures["tm2_br_violations"] == 0


def test_empty_layers_are_listed(tmp_path):
    print("empty layers: only Activ drawn")
    figures, text = measure(tmp_path, "empty", nplus(0.0, 0.0, 1.0, 1.0))
    assert figures["empty_layers"] == len(kit_rules.LAYERS) - 1
    assert "Metal1 8/0" in text and "TopMetal2 134/0" in text
    assert figures["lu_b_violations"] == 1
    assert figures["metal_spacing_violations"] == 0


def test_missing_file_fails(tmp_path):
    print("input: missing file")
    status, figures, _ = run(tmp_path / "absent.gds")
    assert status != 0 and not figures


def test_missing_top_cell_fails(tmp_path):
    print("input: missing top cell")
    path = write_gds(tmp_path / "cell.gds", TIE)
    status, figures, _ = run(path, top="comparator")
    assert status != 0 and not figures


def test_undefined_subcell_fails(tmp_path):
    print("input: reference to a cell the file does not define")
    layout = db.Layout()
    top = layout.create_cell("dut")
    sub = layout.create_cell("sub")
    top.insert(db.CellInstArray(sub.cell_index(), db.Trans()))
    sub.ghost_cell = True
    path = tmp_path / "ghost.gds"
    layout.write(str(path))
    status, figures, _ = run(path)
    assert status != 0 and not figures


@pytest.mark.parametrize("kind", ["text", "garbled", "truncated"])
def test_unreadable_input_fails(tmp_path, kind):
    print(f"input: {kind} file")
    path = tmp_path / f"{kind}.gds"
    if kind == "text":
        path.write_text("not a stream\n")
    elif kind == "garbled":
        path.write_bytes(b"\x00\x06\x00\x02" + bytes(range(7, 250, 3)))
    else:
        whole = write_gds(tmp_path / "whole.gds", TIE + nplus(5.0, 0.0, 10.0, 1.0)).read_bytes()
        path.write_bytes(whole[: len(whole) // 2])
    status, figures, _ = run(path)
    assert status != 0 and not figures


def test_command_line_exit_status(tmp_path):
    print("command line: clean, broken with --strict, and missing file")
    clean = write_gds(tmp_path / "clean.gds", TIE + nplus(5.0, 0.0, 10.0, 1.0))
    broken = write_gds(tmp_path / "broken.gds", TIE + nplus(5.0, 0.0, 20.1, 1.0))
    command = [sys.executable, str(SCRIPT)]
    assert subprocess.run(command + [str(clean), "dut", "--strict"]).returncode == 0
    assert subprocess.run(command + [str(broken), "dut"]).returncode == 0
    assert subprocess.run(command + [str(broken), "dut", "--strict"]).returncode == 1
    assert subprocess.run(command + [str(tmp_path / "absent.gds"), "dut"]).returncode == 2
