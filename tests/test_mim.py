import pathlib
import sys

import gdstk
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))

import rules  # noqa: E402


def write_gds(path, shapes):
    cell = gdstk.Cell("cell")
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return str(path)


# two plates of 30 x 20 and 10 x 10 um, one overlapping a third of 10 x 5 um that adds 5 x 5 um,
# and metal5 under them, which must not count
PLATES = [
    (rules.MIM, (0, 0, 30, 20)),
    (rules.MIM, (40, 0, 50, 10)),
    (rules.MIM, (45, 5, 55, 10)),
    ((67, 0), (-1, -1, 56, 21)),
]
PLATES_UM2 = 600 + 100 + 25


def test_mim_area_of_a_layout(tmp_path, capsys):
    path = write_gds(tmp_path / "cell.gds", PLATES)
    results, _ = rules.measure(path)
    assert results["mim_area_um2"] == pytest.approx(PLATES_UM2, abs=0.01)
    sys.argv = ["rules.py", path]
    assert rules.main() == 0
    assert "mim_area_um2 = %d" % PLATES_UM2 in capsys.readouterr().out


def test_mim_area_of_a_path(tmp_path, capsys, monkeypatch):
    write_gds(tmp_path / "drawn.gds", PLATES)
    (tmp_path / "bias.spice").write_text(
        ".subckt bias a b\n"
        "XC1 a b cap_cmim w=20u l=10u $ 200 um2\n"
        "XC2 a b cap_cmim w=5u l=4u m=2\n"
        "XM1 a a b b sg13_lv_nmos w=10u l=10u\n"
        ".ends bias\n")
    (tmp_path / "path.toml").write_text(
        '[[cell]]\nname = "drawn"\nschematic = "drawn.spice"\nlayout = "drawn.gds"\n'
        '[[cell]]\nname = "bias"\nschematic = "bias.spice"\n')
    monkeypatch.chdir(tmp_path)
    sys.argv = ["rules.py", "--path", "path.toml"]
    assert rules.main() == 0
    out = capsys.readouterr().out
    assert "path_mim_area_um2 = %d" % (PLATES_UM2 + 240) in out
    assert "pair_mim_area_um2 = %d" % (2 * (PLATES_UM2 + 240)) in out


def test_missing_layout_fails(tmp_path, monkeypatch):
    (tmp_path / "path.toml").write_text('[[cell]]\nname = "drawn"\nschematic = "drawn.spice"\nlayout = "drawn.gds"\n')
    monkeypatch.chdir(tmp_path)
    sys.argv = ["rules.py", "--path", "path.toml"]
    assert rules.main() == 1
    sys.argv = ["rules.py", str(tmp_path / "absent.gds")]
    assert rules.main() == 1


def test_missing_schematic_fails(tmp_path, monkeypatch):
    (tmp_path / "path.toml").write_text('[[cell]]\nname = "bias"\nschematic = "bias.spice"\n')
    monkeypatch.chdir(tmp_path)
    sys.argv = ["rules.py", "--path", "path.toml"]
    assert rules.main() == 1
