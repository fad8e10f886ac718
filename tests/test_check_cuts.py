# -----------------------------------------------------------------------------
# tests/test_check_cuts.py   Via cuts outside their metals
# -----------------------------------------------------------------------------
import klayout.db as db
import pytest

from layout import check_cuts
from layout.check_cuts import CutError
from layout.layers import LAYER


def write(path, shapes, child_shapes=(), child_at=(0.0, 0.0)):
    """A layout in um: shapes of the top cell, and of one child placed at child_at."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for cell, boxes in ((top, shapes), (None, child_shapes)):
        if cell is None:
            if not boxes:
                continue
            cell = layout.create_cell("child")
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(*child_at)))
        for name, x1, y1, x2, y2 in boxes:
            cell.shapes(layout.layer(*LAYER[name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def stack(x, y):
    """TopMetal1, a TopVia2 and TopMetal2 over it, enclosed by 0.55 um."""
    return [("TopMetal1", x - 1, y - 1, x + 1, y + 1), ("TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45),
            ("TopMetal2", x - 1, y - 1, x + 1, y + 1)]


def test_cuts_inside_both_metals_pass(tmp_path):
    path = write(tmp_path / "good.gds", stack(0, 0) + stack(10, 0) +
                 [("Metal1", 20, 0, 21, 1), ("Via1", 20.4, 0.4, 20.59, 0.59), ("Metal2", 20, 0, 21, 1)])
    assert check_cuts.stray_cuts(path) == []
    assert check_cuts.main([str(path)]) == 0


def test_top_via_with_no_metal_above_is_named_at_its_place(tmp_path):
    # the fault of the band array: TopVia2 on a TopMetal1 bar, no TopMetal2 there
    shapes = stack(64, 117.8) + [("TopMetal1", 31, 116.8, 97, 118.8),
                                 ("TopVia2", 31.55, 117.35, 32.45, 118.25),
                                 ("TopVia2", 95.55, 117.35, 96.45, 118.25)]
    path = write(tmp_path / "tn_bar.gds", shapes)
    assert check_cuts.stray_cuts(path) == [("TopVia2", "TopMetal2", 32.0, 117.8),
                                           ("TopVia2", "TopMetal2", 96.0, 117.8)]
    assert check_cuts.main([str(path)]) == 1


def test_metal_below_missing_is_told_apart_from_above(tmp_path):
    shapes = [("TopVia2", 4.55, 2.55, 5.45, 3.45), ("TopMetal2", 4, 2, 6, 4)]
    path = write(tmp_path / "below.gds", shapes)
    assert check_cuts.stray_cuts(path) == [("TopVia2", "TopMetal1", 5.0, 3.0)]


def test_cut_over_a_metal_edge_is_found(tmp_path):
    # half the cut beyond the end of Metal2: the part outside is reported
    shapes = [("Metal1", 0, 0, 2, 2), ("Via1", 0.9, 0.9, 1.1, 1.1), ("Metal2", 0, 0, 1.0, 2)]
    path = write(tmp_path / "edge.gds", shapes)
    assert check_cuts.stray_cuts(path) == [("Via1", "Metal2", 1.05, 1.0)]


def test_cut_in_a_placed_child_is_found_in_top_cell_um(tmp_path):
    child = [("TopMetal1", -1, -1, 1, 1), ("TopVia2", -0.45, -0.45, 0.45, 0.45)]
    path = write(tmp_path / "child.gds", stack(0, 0), child, child_at=(30.0, -7.5))
    assert check_cuts.stray_cuts(path) == [("TopVia2", "TopMetal2", 30.0, -7.5)]


def test_metal_in_the_parent_covers_a_child_cut(tmp_path):
    child = [("TopMetal1", -1, -1, 1, 1), ("TopVia2", -0.45, -0.45, 0.45, 0.45)]
    path = write(tmp_path / "covered.gds", [("TopMetal2", 29, -8.5, 31, -6.5)], child, child_at=(30.0, -7.5))
    assert check_cuts.stray_cuts(path) == []


def test_missing_garbled_or_empty_layout_fails(tmp_path):
    with pytest.raises(CutError):
        check_cuts.stray_cuts(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 4)
    with pytest.raises(CutError):
        check_cuts.stray_cuts(garbled)
    no_cuts = write(tmp_path / "no_cuts.gds", [("Metal1", 0, 0, 1, 1)])
    with pytest.raises(CutError):
        check_cuts.stray_cuts(no_cuts)
    assert check_cuts.main([str(tmp_path / "absent.gds")]) == 2
    assert check_cuts.main([]) == 2
