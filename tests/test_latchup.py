"""Tests for the substrate tie reach of the drawn blocks."""

import importlib.util
import os

import klayout.db as db
import pytest

HERE = os.path.dirname(__file__)
SPEC = importlib.util.spec_from_file_location("latchup", os.path.join(HERE, "..", "layout", "latchup.py"))
latchup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(latchup)


def drawing(*shapes):
    """A one-cell layout of (layer, left, bottom, right, top) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, *box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    return layout, top


def tie(x, y):
    return [(latchup.ACTIV, x, y, x + 1, y + 1), (latchup.PSD, x - 0.03, y - 0.03, x + 1.03, y + 1.03)]


def test_active_inside_the_reach_passes():
    layout, top = drawing(*tie(0, 0), (latchup.ACTIV, 0, 10, 1, 19))
    assert latchup.far_parts(layout, top) == (1, [])


def test_only_the_far_part_of_an_active_is_reported():
    layout, top = drawing(*tie(0, 0), (latchup.ACTIV, 0, 15, 1, 25))
    found, far = latchup.far_parts(layout, top)
    assert found == 1 and len(far) == 1
    assert far[0].bottom == pytest.approx(21.0, abs=0.01)
    assert far[0].top == pytest.approx(25.0, abs=0.001)


def test_the_reach_is_round():
    # 15 um along each axis is 21.2 um away on the diagonal
    layout, top = drawing(*tie(0, 0), (latchup.ACTIV, 16, 16, 16.5, 16.5))
    assert len(latchup.far_parts(layout, top)[1]) == 1


def test_active_in_the_nwell_is_not_judged():
    layout, top = drawing(*tie(0, 0), (latchup.ACTIV, 0, 30, 1, 31), (latchup.NWELL, -1, 29, 2, 32),
                          (latchup.ACTIV, 0, 5, 1, 6))
    assert latchup.far_parts(layout, top) == (1, [])


def test_a_tie_in_the_nwell_reaches_nothing():
    layout, top = drawing(*tie(0, 0), (latchup.NWELL, -1, -1, 2, 2), (latchup.ACTIV, 0, 5, 1, 6))
    assert len(latchup.far_parts(layout, top)[1]) == 1


def test_a_layout_without_n_active_stops(tmp_path, monkeypatch):
    layout, _ = drawing(*tie(0, 0))
    path = tmp_path / "ties.gds"
    layout.write(str(path))
    monkeypatch.setattr("sys.argv", ["latchup.py", str(path)])
    with pytest.raises(SystemExit, match="nothing was measured"):
        latchup.main()


def test_a_far_part_stops_with_its_place(tmp_path, monkeypatch):
    layout, _ = drawing(*tie(0, 0), (latchup.ACTIV, 30, 0, 31, 1))
    path = tmp_path / "far.gds"
    layout.write(str(path))
    monkeypatch.setattr("sys.argv", ["latchup.py", str(path)])
    with pytest.raises(SystemExit, match=r"1 part of .* at \(30\.500, 0\.500\)"):
        latchup.main()
