"""Finger patterns and ladder placement of the resonator1 layout script."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))

import resonator1 as script  # noqa: E402


def test_single_fingers_share_their_diffusion():
    devices = script.read_devices()
    fingers = script.row_fingers("Mbap Mban Mban Mbap", devices, "vss")
    nets = [(left, right) for _, left, right, *_ in fingers]
    assert nets == [("xbn", "vss"), ("vss", "xbp"), ("xbp", "vss"), ("vss", "xbn")]
    assert [gate for gate, *_ in fingers] == ["a1p", "a1n", "a1n", "a1p"]


def test_every_row_device_is_placed_whole():
    devices = script.read_devices()
    with pytest.raises(ValueError, match="Mabp"):
        script.row_fingers("D Mabp*2 Mabn*8 D", devices, "vss")
    with pytest.raises(ValueError, match="more fingers of Mbap"):
        script.row_fingers("Mbap*3", devices, "vss")


def test_dummies_sit_on_the_supply_at_the_neighbour_size():
    devices = script.read_devices()
    fingers = script.row_fingers("D Mlda*4 D", devices, "vdd")
    assert fingers[0][:3] == ("vdd", "vdd", "vdd")
    assert fingers[0][3] == pytest.approx(16.8 / 4) and fingers[-1][4] == pytest.approx(2)


def test_ladder_fills_from_the_centre_out():
    rows = 16
    slots = script.center_out_slots(rows)
    assert len(set(slots)) == 2 * rows
    for count in range(4, 2 * rows + 1, 4):
        taken = slots[:count]
        assert sum(column for column, _ in taken) / count == pytest.approx(0.5)
        assert sum(row for _, row in taken) / count == pytest.approx((rows - 1) / 2)
    assert slots[:2] == [(0, 7), (1, 8)]


def test_tables_cover_the_ladder_and_the_arrays():
    units = script.read_ladder()
    assert sorted(units) == list(range(1, 32))
    sides = [units[k]["a1"][0] for k in sorted(units)]
    steps = [b / a for a, b in zip(sides, sides[1:])]
    assert min(steps) > 1.005 and max(steps) < 1.015
    fixed = script.read_fixed()
    for names in (script.A1_ARRAY, script.B1_ARRAY):
        columns, _, _ = script.array_geometry(names, fixed)
        for name in set(names):
            area = sum(c["side"] ** 2 * c["rows"] for c in columns if c["name"] == name)
            assert area == pytest.approx(fixed[name]["side"] ** 2, rel=0.005)
