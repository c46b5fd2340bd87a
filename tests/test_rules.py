import pathlib
import sys

import gdstk
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import rules  # noqa: E402


def write(tmp_path, shapes, name="cell"):
    cell = gdstk.Cell(name)
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / (name + ".gds")
    library.write_gds(str(path))
    return str(path)


def tie(x, y):
    return [
        (rules.ACTIV, (x, y, x + 1, y + 1)),
        (rules.PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
        (rules.CONT, (x + 0.4, y + 0.4, x + 0.56, y + 0.56)),
    ]


def n_plus(x, y):
    return [(rules.ACTIV, (x, y, x + 2, y + 1))]


def test_latchup_near_tie_passes(tmp_path):
    path = write(tmp_path, tie(0, 0) + n_plus(15, 0))
    results, _ = rules.measure(path)
    assert results["lu_b_violations"] == 0


def test_latchup_far_from_tie_fails(tmp_path):
    # the far end of the area sits 21 um from the tie
    path = write(tmp_path, tie(0, 0) + n_plus(20, 0))
    results, details = rules.measure(path)
    assert results["lu_b_violations"] == 1
    assert details and "LU.b" in details[0]


def test_lub_distance_known_answer(tmp_path):
    # tie from 0 to 1 um, N+ from 15 to 17 um on the same rows: the far corner is 16 um away
    path = write(tmp_path, tie(0, 0) + n_plus(15, 0))
    results, _ = rules.measure(path)
    assert results["lub_distance_um"] == pytest.approx(16.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(5, 30), (30, 5)])
def test_lub_distance_takes_the_farthest_area(tmp_path, first, second):
    shapes = tie(0, 0) + n_plus(first, 0) + n_plus(second, 0)
    results, _ = rules.measure(write(tmp_path, shapes))
    assert results["lub_distance_um"] == pytest.approx(31.0, abs=0.01)


def test_lub_distance_is_euclidean(tmp_path):
    # far corner (13, 13) of an area above and beside the tie at (0..1, 0..1)
    path = write(tmp_path, tie(0, 0) + [(rules.ACTIV, (10, 10, 13, 13))])
    results, _ = rules.measure(path)
    assert results["lub_distance_um"] == pytest.approx(12 * 2 ** 0.5, abs=0.01)


def test_lub_distance_without_a_tie_fails(tmp_path):
    path = write(tmp_path, n_plus(0, 0))
    results, _ = rules.measure(path)
    assert results["lub_distance_um"] > rules.LATCHUP_UM
    sys.argv = ["rules.py", "--check", path]
    assert rules.main() == 1


def test_rule_figures_printed(tmp_path, capsys):
    sys.argv = ["rules.py", write(tmp_path, tie(0, 0) + n_plus(15, 0))]
    assert rules.main() == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["lub_distance_um = 16.000", "wide_spacing_violations = 0", "mim_area_um2 = 0"]


def test_netlist_ports_must_be_labelled(tmp_path):
    cell = gdstk.Cell("block")
    for shape in tie(0, 0):
        (layer, datatype), (x0, y0, x1, y1) = shape
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    cell.add(gdstk.Label("a", (0, 0), layer=10, texttype=2))
    library = gdstk.Library()
    library.add(cell)
    path = str(tmp_path / "block.gds")
    library.write_gds(path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt block a vss\n.ends\n")
    with pytest.raises(ValueError, match="vss"):
        rules.measure(path, str(netlist))
    netlist.write_text("* cells\n.subckt block a\n.ends\n")
    assert rules.measure(path, str(netlist))[0]["wide_spacing_violations"] == 0
    netlist.write_text("* cells\n.subckt other a\n.ends\n")
    with pytest.raises(ValueError, match="no subcircuit"):
        rules.measure(path, str(netlist))


def test_check_fails_on_a_broken_rule(tmp_path):
    sys.argv = ["rules.py", "--check", write(tmp_path, tie(0, 0) + n_plus(20, 0))]
    assert rules.main() == 1


def test_latchup_counts_only_contacted_ties(tmp_path):
    shapes = [(rules.ACTIV, (0, 0, 1, 1)), (rules.PSD, (-0.1, -0.1, 1.1, 1.1))] + tie(40, 0) + n_plus(5, 0)
    results, _ = rules.measure(write(tmp_path, shapes))
    assert results["lu_b_violations"] == 1


def test_latchup_ignores_areas_in_a_well(tmp_path):
    shapes = tie(0, 0) + n_plus(40, 0) + [(rules.NWELL, (39, -1, 43, 2))]
    results, _ = rules.measure(write(tmp_path, shapes))
    assert results["lu_b_violations"] == 0


def lines(layer, wide, space, run, narrow=0.2):
    return [
        (layer, (0, 0, run, wide)),
        (layer, (0, wide + space, run, wide + space + narrow)),
    ]


@pytest.mark.parametrize("layer, wide, space, violations", [
    ((8, 0), 0.5, 0.20, 1),
    ((8, 0), 0.5, 0.23, 0),
    ((8, 0), 0.25, 0.20, 0),
    ((10, 0), 0.5, 0.23, 1),
    ((10, 0), 0.5, 0.25, 0),
    ((67, 0), 12.0, 0.5, 1),
    ((67, 0), 12.0, 0.65, 0),
])
def test_wide_spacing(tmp_path, layer, wide, space, violations):
    path = write(tmp_path, lines(layer, wide, space, run=20.0))
    results, _ = rules.measure(path)
    assert results["wide_spacing_violations"] == violations


def test_wide_spacing_needs_the_run(tmp_path):
    path = write(tmp_path, lines((8, 0), 0.5, 0.20, run=0.8))
    results, _ = rules.measure(path)
    assert results["wide_spacing_violations"] == 0


def test_topmetal2_long_wide_lines(tmp_path):
    near = write(tmp_path, lines((134, 0), 6.0, 4.0, run=60.0, narrow=2.0), "near")
    short = write(tmp_path, lines((134, 0), 6.0, 4.0, run=40.0, narrow=2.0), "short")
    assert rules.measure(near)[0]["wide_spacing_violations"] == 1
    assert rules.measure(short)[0]["wide_spacing_violations"] == 0


def test_missing_layout_fails(tmp_path, capsys):
    sys.argv = ["rules.py", str(tmp_path / "absent.gds")]
    assert rules.main() == 1
    assert "error" in capsys.readouterr().err


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03not a stream")
    sys.argv = ["rules.py", str(path)]
    assert rules.main() == 1


def test_empty_layout_fails(tmp_path):
    path = write(tmp_path, [])
    with pytest.raises(ValueError):
        rules.measure(path)
