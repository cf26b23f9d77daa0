import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from drystac.sizing import gmid, headroom  # noqa: E402
from drystac.sizing.headroom import MARGIN, VDD, HeadroomError  # noqa: E402


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    """The headroom table from the gm/ID tables in build/gmid and three direct runs; missing tables fail."""
    return headroom.table(work=tmp_path_factory.mktemp("headroom"))


def nodes(tables, corner, x):
    return next(row["nodes"] for row in tables[corner] if abs(row["x"] - x) < 1e-9)


def every(tables):
    return [(corner, row) for corner, rows in tables.items() for row in rows]


def test_table_spans_the_corners_and_x_levels(tables):
    assert list(tables) == list(headroom.CORNERS)
    for rows in tables.values():
        assert [row["x"] for row in rows] == pytest.approx([0.7, 0.8, 0.9, 1.0, 1.1])


# THE STUDY'S READING
@pytest.mark.parametrize("corner", headroom.CORNERS)
def test_nfet_follower_needs_its_gate_at_vdd(tables, corner):
    assert nodes(tables, corner, 0.9)["follower_n_gate"] > VDD - 0.1


def test_pfet_diode_puts_x_low(tables):
    for corner in headroom.CORNERS:
        assert nodes(tables, corner, 0.9)["diode_p_x"] < 0.75


def test_pfet_follower_needs_its_gate_below_vss(tables):
    for _, row in every(tables):
        assert row["nodes"]["follower_p_gate"] < 0
        assert row["nodes"]["follower_p_well_gate"] < 0


def test_pfet_pair_needs_its_tail_above_vdd(tables):
    for _, row in every(tables):
        assert row["nodes"]["pair_p_tail"] > VDD


def test_body_effect_raises_the_followers(tables):
    for _, row in every(tables):
        points = row["points"]
        assert points["follower_p"]["vgs"] > points["follower_p_well"]["vgs"] + 0.1
    for rows in tables.values():
        follower = [row["points"]["follower_n"]["vgs"] for row in rows]
        assert follower == sorted(follower)


# THE FOLDED LOOP
@pytest.mark.parametrize("corner", headroom.CORNERS)
def test_folded_loop_fits_at_the_operating_point(tables, corner):
    found = nodes(tables, corner, 0.9)
    assert found["tail_n_room"] > MARGIN
    assert found["fold_high"] - found["fold_low"] > 0.5
    assert found["driver_n_room"] > MARGIN
    assert found["source_p_room"] > MARGIN


def test_tail_leaves_saturation_at_the_bottom_of_the_range(tables):
    for corner in headroom.CORNERS:
        assert nodes(tables, corner, 0.7)["tail_n_room"] < 0
        assert nodes(tables, corner, 0.8)["tail_n_room"] > 0


# HAND CHECK
@pytest.mark.parametrize("key", ["diode_p", "driver_n"])
def test_table_vgs_against_an_op_run(tmp_path, key):
    candidate = headroom.BY_KEY[key]
    table = headroom.rail_point(candidate, "tt")["vgs"]
    direct = headroom.diode_vgs(candidate.device, candidate.finger_w, candidate.l, candidate.finger_current("tt"),
                                "tt", tmp_path)
    assert table == pytest.approx(direct, rel=0.02)


# FAILURES
def test_density_beyond_the_table_fails():
    with pytest.raises(HeadroomError, match="outside its table"):
        headroom.table_vgs("nfet", "tt", 1.0, 1e6)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(gmid.TableFileError, match="missing"):
        headroom.rail_point(headroom.BY_KEY["driver_n"], "tt", folder=tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(HeadroomError, match="corner"):
        headroom.direct_points("sf", tmp_path)
