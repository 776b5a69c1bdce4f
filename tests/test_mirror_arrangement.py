# ----------------------------------------------------------------------------
# test_mirror_arrangement.py   unit order, rows and the chosen arrangement
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from klayout_runs import klayout_run
from tafloc import kit, sizing
from tafloc.layout import arrangement

ROOT  = Path(__file__).resolve().parents[1]
BOXES = ROOT / "tests" / "cases" / "mirror_boxes.py"


# ----------------------------------------------------------------------------
# Unit order
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("units, order", [
    ((2, 2), "ABBA"),
    ((1, 2), "BAB"),
    ((2, 1), "ABA"),
    ((2, 4), "BABBAB"),
    ((4, 2), "ABAABA"),
])
def test_pattern(units, order):
    assert "".join(arrangement.pattern(*units)) == order


def test_pattern_refuses_two_odd_counts():
    with pytest.raises(kit.SizeError, match="1 input and 3 output units have no symmetric order"):
        arrangement.pattern(1, 3)


def test_two_rows_keep_the_centroid():
    upper, lower = arrangement.rows(arrangement.pattern(2, 2), 2)
    assert (upper, lower) == (["A", "B"], ["B", "A"])
    for device in "AB":
        places = [index for index, unit in enumerate(upper) if unit == device]
        places += [index for index, unit in enumerate(lower) if unit == device]
        assert sum(places) / len(places) == pytest.approx((len(upper) - 1) / 2)


@pytest.mark.parametrize("count, message", [
    (3, "rows must be 1 or 2, not 3"),
    (0, "rows must be 1 or 2, not 0"),
])
def test_rows_refuses_count(count, message):
    with pytest.raises(kit.SizeError, match=message):
        arrangement.rows(["A", "B", "B", "A"], count)


def test_rows_refuses_odd_unit_count():
    with pytest.raises(kit.SizeError, match="3 units do not split into two equal rows"):
        arrangement.rows(["B", "A", "B"], 2)


# ----------------------------------------------------------------------------
# Cascoded strips
# ----------------------------------------------------------------------------
def test_cascode_strips_of_a_pair():
    assert arrangement.cascode_strips(["A", "B"]) == ["XA", "IN", "XA", "RAIL", "XB", "OUT", "XB"]
    assert arrangement.cascode_strips(["B", "A"]) == ["XB", "OUT", "XB", "RAIL", "XA", "IN", "XA"]


def test_cascode_strips_share_the_node_of_one_device():
    strips = arrangement.cascode_strips(["A", "B", "B", "A"])
    assert strips == ["XA", "IN", "XA", "RAIL", "XB", "OUT", "XB", "OUT", "XB", "RAIL", "XA", "IN", "XA"]


def test_cascode_strips_refuse_two_devices_on_one_node():
    with pytest.raises(kit.SizeError, match="units B and A of row ABA would share a strip"):
        arrangement.cascode_strips(["A", "B", "A"])


@pytest.mark.parametrize("rows, ends", [
    (1, ["XA", "XA"]),
    (2, ["XA", "XB", "XB", "XA"]),
])
def test_cascode_ends(rows, ends):
    assert arrangement.cascode_ends(arrangement.pattern(2, 2), rows) == ends


# ----------------------------------------------------------------------------
# Arrangement of the signed-off mirror
# ----------------------------------------------------------------------------
def boxes(cell):
    result = klayout_run(BOXES, {"cell": cell})
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    found = {}
    for line in result.stdout.splitlines():
        drawn = re.fullmatch(r"rows (\d): ([0-9.]+) ([0-9.]+)", line.strip())
        refused = re.fullmatch(r"rows (\d): refused .+", line.strip())
        if drawn:
            found[int(drawn.group(1))] = (float(drawn.group(2)), float(drawn.group(3)))
        elif refused:
            found[int(refused.group(1))] = None
        else:
            pytest.fail(f"unreadable line from mirror_boxes.py: {line!r}")
    assert set(found) == {1, 2}, text
    return found


def test_signed_off_mirror_takes_the_smaller_arrangement():
    found = boxes("current_mirror")
    areas = {rows: box[0] * box[1] for rows, box in found.items() if box}
    assert areas, "neither arrangement was drawn"
    assert sizing.CELLS["current_mirror"]["rows"] == min(areas, key=areas.get), areas
