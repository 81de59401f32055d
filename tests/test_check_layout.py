# ----------------------------------------------------------------------
# test_check_layout.py   Dummy-ring and centroid check cases
# ----------------------------------------------------------------------

import pytest

from cases import arrays
from scurel.layout import check

NETS = ["A", "B", "C", "D"]


def members(grid):
    return [(column * 6.0, row * 7.0, net) for (column, row), net in grid.items()]


def grid_with(places):
    """A 10 by 10 inner grid in a dummy ring, holding only the given places (column, row) -> net."""
    return arrays.ring_grid(places, 10, 10)


def column_run(net, column, rows=range(1, 11)):
    return {(column, row): net for row in rows}


# ---------------------------------------------------------------- whole layouts

def test_good_array_passes(tmp_path):
    grid = arrays.ring_grid(arrays.interleaved(NETS, 6, 4), 6, 4)
    findings, report = check.check(arrays.write(tmp_path / "good.gds", grid), expect=["test_array"])
    assert findings == []
    assert "48 units" in report[0] or "48 units" in " ".join(report)


def test_ring_missing_one_unit_fails(tmp_path):
    grid = arrays.ring_grid(arrays.interleaved(NETS, 6, 4), 6, 4)
    path = arrays.write(tmp_path / "gap.gds", grid, missing=[(3, 0)])
    findings, _ = check.check(path)
    assert any("dummy ring" in line for line in findings)


def test_ring_removed_fails(tmp_path):
    inner = arrays.interleaved(NETS, 6, 4)
    findings, _ = check.check(arrays.write(tmp_path / "bare.gds", inner))
    assert any("dummy ring" in line for line in findings)


def test_expected_array_missing_fails(tmp_path):
    grid = arrays.ring_grid(arrays.interleaved(NETS, 6, 4), 6, 4)
    findings, _ = check.check(arrays.write(tmp_path / "one.gds", grid), expect=["test_array", "other_array"])
    assert any("other_array" in line for line in findings)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(check.LayoutError):
        check.check(tmp_path / "absent.gds")
    assert check.main([str(tmp_path / "absent.gds")]) != 0


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file" * 7)
    with pytest.raises(check.LayoutError):
        check.check(path)
    assert check.main([str(path)]) != 0


def test_layout_without_arrays_fails(tmp_path):
    layout = arrays.tech.new_layout()
    layout.create_cell("lonely")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    findings, _ = check.check(path)
    assert findings


# ---------------------------------------------------------------- centroid limit

def test_centroid_one_pitch_off_fails():
    # centre column 5.5, net A mean column 6.5
    grid = grid_with({**column_run("A", 6), **column_run("A", 7)})
    findings, worst = check.judge("array", members(grid))
    assert worst == pytest.approx(1.0)
    assert any("centroid of A" in line for line in findings)


def test_centroid_just_inside_passes():
    # one unit of the case above moved a column left: mean column 6.45
    places = {**column_run("A", 7), **column_run("A", 6, [1, 2, 4, 5, 6, 7, 8, 9, 10]), (5, 3): "A"}
    findings, worst = check.judge("array", members(grid_with(places)))
    assert worst == pytest.approx(0.95)
    assert findings == []


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_unequal_offsets(reverse):
    # A sits 0.5 pitch right, C 0.25 pitch up
    places = {**column_run("A", 6), (3, 5): "C", (8, 5): "C", (3, 6): "C", (8, 7): "C"}
    listed = members(grid_with(places))
    if reverse:
        listed = listed[::-1]
    findings, worst = check.judge("array", listed)
    assert worst == pytest.approx(0.5)
    assert findings == []
