import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import rules  # noqa: E402


def draw(path, shapes):
    """A one-cell GDS from {(layer, datatype): [(x1, y1, x2, y2) in um]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


TIE = [(0, 0, 1, 1)]


def latchup_case(far_end):
    """A substrate tie at the origin and an N+ strip from x = 5 to far_end um."""
    return {rules.ACTIV: TIE + [(5, 0, far_end, 2)], rules.PSD: TIE}


def flagged(path):
    return {rule for rule, places in rules.check(path).items() if places}


def test_lu_b_measures_every_part(tmp_path):
    # the strip touches the 20 um reach of the tie, so a check by interaction would pass it
    assert flagged(draw(tmp_path / "far.gds", latchup_case(40))) == {"LU.b"}
    places = rules.check(draw(tmp_path / "far2.gds", latchup_case(40)))["LU.b"]
    # the tie ends at x = 1 um, so the strip is too far from x = 21 um on
    assert places[0][0] == pytest.approx(21.0, abs=0.1) and places[0][2] == pytest.approx(40.0)


def test_lu_b_clean_and_inside_nwell(tmp_path):
    assert flagged(draw(tmp_path / "near.gds", latchup_case(19))) == set()
    case = latchup_case(40)
    case[rules.NWELL] = [(4, -1, 41, 3)]
    assert flagged(draw(tmp_path / "well.gds", case)) == set()


def pair(layer, width, gap, run, narrow=0.2):
    """A line of width beside a narrow line, gap apart, over a parallel run, in um."""
    return {layer: [(0, 0, width, run), (width + gap, 0, width + gap + narrow, run)]}


@pytest.mark.parametrize("layer, width, bad_gap, good_gap, run, rule", [
    (rules.METALS["Metal1"], 0.4, 0.20, 0.23, 3, "Metal1.wide0.3"),
    (rules.METALS["Metal2"], 0.5, 0.22, 0.25, 3, "Metal2.wide0.39"),
    (rules.METALS["Metal5"], 0.5, 0.22, 0.25, 3, "Metal5.wide0.39"),
    (rules.METALS["Metal3"], 11.0, 0.5, 0.65, 12, "Metal3.wide10"),
    (rules.METALS["TopMetal2"], 6.0, 4.0, 5.5, 60, "TopMetal2.wide5"),
])
def test_wide_line_spacing(tmp_path, layer, width, bad_gap, good_gap, run, rule):
    assert flagged(draw(tmp_path / "bad.gds", pair(layer, width, bad_gap, run))) == {rule}
    assert flagged(draw(tmp_path / "good.gds", pair(layer, width, good_gap, run))) == set()


def test_narrow_lines_and_short_runs_pass(tmp_path):
    metal1 = rules.METALS["Metal1"]
    assert flagged(draw(tmp_path / "narrow.gds", pair(metal1, 0.2, 0.18, 3))) == set()
    assert flagged(draw(tmp_path / "short.gds", pair(metal1, 0.4, 0.2, 0.8))) == set()


def test_every_violation_of_a_layout_is_found(tmp_path):
    shapes = latchup_case(40)
    for layer, boxes in pair(rules.METALS["Metal2"], 0.5, 0.22, 3).items():
        shapes[layer] = boxes
    assert flagged(draw(tmp_path / "both.gds", shapes)) == {"LU.b", "Metal2.wide0.39"}
    assert rules.main(["rules.py", str(tmp_path / "both.gds")]) == 1


def test_missing_and_unreadable_files_fail(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    clean = draw(tmp_path / "clean.gds", latchup_case(19))
    assert rules.main(["rules.py", clean]) == 0
    assert rules.main(["rules.py", clean, str(tmp_path / "missing.gds")]) == 1
    assert rules.main(["rules.py", str(garbled)]) == 1
    assert "error" in capsys.readouterr().out
    with pytest.raises(rules.RuleError):
        rules.check(str(tmp_path / "missing.gds"))
