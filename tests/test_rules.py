import pathlib
import sys

import klayout.db as db
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import rules  # noqa: E402


def gds(tmp_path, shapes, name="block"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*rules.LAYERS[layer])).insert(db.DBox(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return str(path)


def found(tmp_path, shapes):
    name, items = rules.check(gds(tmp_path, shapes))
    assert name == "block"
    return items


def same(items, expected):
    # rules and places, each place within 0.02 um
    return (len(items) == len(expected)
            and all(rule == want and abs(point.x - x) < 0.02 and abs(point.y - y) < 0.02
                    for (rule, point), (want, x, y) in zip(items, expected)))


def beside(metal, width, space, run):
    # a 4 um plate and a line of the given width to its right, sharing a run of the given length
    return [(metal, (0, 0, 4, 4)), (metal, (4 + space, 1, 4 + space + width, 1 + run))]


def lines(metal, width, space):
    return [(metal, (0, 0, width, 4)), (metal, (width + space, 0, 2 * width + space, 4))]


def test_wide_line_too_close_over_a_long_run(tmp_path):
    assert same(found(tmp_path, beside("metal5", 0.62, 0.21, 1.4)), [("M5.e", 4.105, 1.7)])


@pytest.mark.parametrize("space, run", [(0.24, 1.4), (0.21, 0.9)])
def test_wide_line_apart_or_short_run_passes(tmp_path, space, run):
    assert found(tmp_path, beside("metal5", 0.62, space, run)) == []


def test_each_metal_keeps_its_own_width_and_space(tmp_path):
    # 0.35 um is wide on metal1 only; 0.23 um is short of the wide-line space on metal2 only
    assert same(found(tmp_path, lines("metal1", 0.35, 0.21)), [("M1.e", 0.455, 2.0)])
    assert found(tmp_path, lines("metal2", 0.35, 0.21)) == []
    assert found(tmp_path, lines("metal1", 0.4, 0.23)) == []
    assert same(found(tmp_path, lines("metal2", 0.4, 0.23)), [("M2.e", 0.515, 2.0)])


def nmos_row(tap_x):
    # 30 um of N+ activ with a 0.78 um substrate tie at tap_x
    return [("activ", (0, 0, 30, 1)), ("activ", (tap_x, 0, tap_x + 0.78, 0.78)),
            ("psd", (tap_x - 0.1, -0.1, tap_x + 0.88, 0.88))]


def test_substrate_tie_too_far_at_either_end(tmp_path):
    # the tie's reach ends 20 um from its edge, at x = 10.6 or 19.4
    assert same(found(tmp_path, nmos_row(30.6)), [("LU.b", 5.3, 0.5)])
    assert same(found(tmp_path, nmos_row(-1.38)), [("LU.b", 24.7, 0.5)])


def test_substrate_ties_at_both_ends_pass(tmp_path):
    assert found(tmp_path, nmos_row(30.6) + nmos_row(-1.38)[1:]) == []


def test_well_tie_too_far(tmp_path):
    tie = ("activ", (-1.5, 0, -0.5, 1))
    well = [("nwell", (-2, -1, 31, 2)), ("activ", (0, 0, 30, 1)), ("psd", (-0.1, -0.1, 30.1, 1.1)), tie]
    assert same(found(tmp_path, well), [("LU.a", 24.75, 0.5)])
    # a tie in another well does not count
    other = [("nwell", (33, -1, 36, 2)), ("activ", (34, 0, 35, 1))]
    assert same(found(tmp_path, [shape for shape in well if shape != tie] + other), [("LU.a", 15.0, 0.5)])


def test_main_reports_and_fails(tmp_path, capsys):
    assert rules.main([gds(tmp_path, beside("metal5", 0.62, 0.21, 1.4))]) == 1
    assert "block/M5.e: at (4.105, 1.700)" in capsys.readouterr().out
    assert rules.main([gds(tmp_path, beside("metal5", 0.62, 0.24, 1.4))]) == 0


def test_missing_garbled_or_empty_input_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    empty = gds(tmp_path, [], name="empty")
    for paths in ([], [str(tmp_path / "missing.gds")], [str(garbled)], [empty]):
        assert rules.main(paths) == 2
