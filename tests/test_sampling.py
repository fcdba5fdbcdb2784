# Sample design tests
import hashlib

import numpy as np
import pytest

from cornerwatch.config import Domain
from cornerwatch.errors import CornerwatchError
from cornerwatch.sampling import (
    candidates, corner_points, design_seed, first_design, next_batch, playback_points,
)

LADDER = (-40.0, -15.0, 0.0, 25.0, 50.0, 75.0, 100.0, 125.0)
DOMAIN = Domain(0.40, 0.90, -40.0, 125.0, 5.0, 320.0, 0.72, 46.08, LADDER)


def inside(points):
    low = np.array([DOMAIN.v_min, DOMAIN.t_min, DOMAIN.slew_min, DOMAIN.load_min])
    high = np.array([DOMAIN.v_max, DOMAIN.t_max, DOMAIN.slew_max, DOMAIN.load_max])
    return np.all((points >= low - 1e-9) & (points <= high + 1e-9))


def unit_box(points):
    """Points back on [0, 1]: V and T linear, slew and load logarithmic."""
    return np.column_stack([
        (points[:, 0] - DOMAIN.v_min) / (DOMAIN.v_max - DOMAIN.v_min),
        (points[:, 1] - DOMAIN.t_min) / (DOMAIN.t_max - DOMAIN.t_min),
        np.log(points[:, 2] / DOMAIN.slew_min) / np.log(DOMAIN.slew_max / DOMAIN.slew_min),
        np.log(points[:, 3] / DOMAIN.load_min) / np.log(DOMAIN.load_max / DOMAIN.load_min),
    ])


def test_first_design_reproducible():
    print("first design reproducibility")
    first = first_design(DOMAIN, 64, 7)
    assert first.shape == (64, 4)
    assert np.array_equal(first, first_design(DOMAIN, 64, 7))
    assert not np.array_equal(first, first_design(DOMAIN, 64, 8))


def test_first_design_on_ladder_and_inside():
    print("first design on the ladder and inside the box")
    for count in (64, 100):
        points = first_design(DOMAIN, count, 3)
        assert points.shape == (count, 4)
        assert set(points[:, 1]) <= set(LADDER)
        assert inside(points)


def test_first_design_equal_rung_shares():
    print("first design: 8 points on each of the 8 rungs for 64 points")
    for seed in (1, 7, 12345):
        points = first_design(DOMAIN, 64, seed)
        rungs, counts = np.unique(points[:, 1], return_counts=True)
        assert list(rungs) == list(LADDER)
        assert list(counts) == [8] * 8


def test_first_design_needs_ladder():
    print("first design without a ladder")
    bare = Domain(0.40, 0.90, -40.0, 125.0, 5.0, 320.0, 0.72, 46.08)
    with pytest.raises(CornerwatchError, match="ladder"):
        first_design(bare, 16, 1)


def test_design_seed_stable():
    print("design seed")
    seed = design_seed("BUFx2_ASAP7_75t_R", "A", "rise")
    assert seed == design_seed("BUFx2_ASAP7_75t_R", "A", "rise")
    assert seed != design_seed("BUFx2_ASAP7_75t_R", "A", "fall")
    assert 0 <= seed < 2 ** 64
    assert seed == int.from_bytes(hashlib.sha256(b"BUFx2_ASAP7_75t_R|A|rise").digest()[:8], "big")


def test_candidates_continuous():
    print("candidates with continuous T")
    points = candidates(DOMAIN, 4096, 2)
    assert points.shape == (4096, 4)
    assert inside(points)
    assert len(np.unique(points[:, 1])) > 1000


def test_candidates_second_half_pressed_to_faces():
    print("candidates: second half pressed toward the faces on V, slew and load")
    points = candidates(DOMAIN, 4096, 2)
    first, second = unit_box(points[:2048]), unit_box(points[2048:])
    for column, name in ((0, "V"), (2, "slew"), (3, "load")):
        low_first, high_first = np.quantile(first[:, column], [0.1, 0.9])
        low_second, high_second = np.quantile(second[:, column], [0.1, 0.9])
        print(f"  {name}: 10/90 percent quantiles {low_first:.3f}/{high_first:.3f} "
              f"then {low_second:.3f}/{high_second:.3f}")
        assert low_second < low_first - 0.05
        assert high_second > high_first + 0.05

    # Leave T alone
    low_first, high_first = np.quantile(first[:, 1], [0.1, 0.9])
    low_second, high_second = np.quantile(second[:, 1], [0.1, 0.9])
    assert low_second == pytest.approx(low_first, abs=0.02)
    assert high_second == pytest.approx(high_first, abs=0.02)


def test_candidates_never_on_a_corner():
    print("candidates: none exactly on a corner")
    corners = {tuple(corner) for corner in DOMAIN.corners()}
    low = np.array([DOMAIN.v_min, DOMAIN.slew_min, DOMAIN.load_min])
    high = np.array([DOMAIN.v_max, DOMAIN.slew_max, DOMAIN.load_max])
    for seed in (0, 2, 5):
        points = candidates(DOMAIN, 4096, seed)
        assert not corners & {tuple(row) for row in points}
        on_face = (points[:, [0, 2, 3]] == low) | (points[:, [0, 2, 3]] == high)
        assert not on_face.all(axis=1).any()


def test_playback_has_corners():
    print("playback points and corners")
    points = playback_points(DOMAIN, 256, 5)
    assert points.shape == (272, 4)
    assert inside(points)
    rows = {tuple(row) for row in points}
    for corner in DOMAIN.corners():
        assert tuple(float(x) for x in corner) in rows
    assert len(np.unique(points[:256, 1])) > 100


def test_next_batch_picks_largest_spread():
    print("next batch picks the larger spread in both orders")
    low = np.array([0.5, 30.0, 20.0, 2.0])
    high = np.array([0.8, 80.0, 200.0, 20.0])
    for pair, spread in (((low, high), [0.1, 0.9]), ((high, low), [0.9, 0.1])):
        chosen, rungs = next_batch(np.empty((0, 4)), np.array(spread), np.array(pair), 1, LADDER, domain=DOMAIN)
        assert chosen.shape == (1, 4)
        assert np.allclose(chosen[0, [0, 2, 3]], high[[0, 2, 3]])
        assert chosen[0, 1] == 75.0
        assert rungs == list(LADDER)


def test_next_batch_limits():
    print("next batch: all candidates taken, one more refused")
    pool = candidates(DOMAIN, 8, 6)
    chosen, _ = next_batch(pool[:0], np.arange(8.0), pool, 8, LADDER, domain=DOMAIN)
    assert chosen.shape == (8, 4)
    with pytest.raises(CornerwatchError, match="cannot pick 9 points from 8"):
        next_batch(pool[:0], np.arange(8.0), pool, 9, LADDER, domain=DOMAIN)
    with pytest.raises(CornerwatchError, match="cannot pick 0 points"):
        next_batch(pool[:0], np.arange(8.0), pool, 0, LADDER, domain=DOMAIN)
    with pytest.raises(CornerwatchError, match="7 spread values for 8 candidates"):
        next_batch(pool[:0], np.arange(7.0), pool, 1, LADDER, domain=DOMAIN)


def test_next_batch_nan_spread_last():
    print("next batch ranks a NaN spread below every number")
    low = np.array([0.5, 30.0, 20.0, 2.0])
    high = np.array([0.8, 80.0, 200.0, 20.0])
    for pair, spread in (((low, high), [np.nan, 0.01]), ((high, low), [0.01, np.nan])):
        chosen, _ = next_batch(np.empty((0, 4)), np.array(spread), np.array(pair), 1, LADDER, domain=DOMAIN)
        assert np.allclose(chosen[0, [0, 2, 3]], high[[0, 2, 3]])


def test_next_batch_spreads_out():
    print("next batch keeps its distance")
    pool = candidates(DOMAIN, 256, 4)
    spread = np.ones(256)
    spread[0] = 5.0
    spread[1:6] = 4.0
    pool[1:6] = pool[0] * (1 + 1e-3 * np.arange(1, 6))[:, None]
    chosen, _ = next_batch(pool[:0], spread, pool, 4, LADDER, domain=DOMAIN)
    assert np.allclose(chosen[0, [0, 2, 3]], pool[0, [0, 2, 3]])
    near = np.all(np.isclose(chosen[1:, None, [0, 2, 3]], pool[None, 1:6][..., [0, 2, 3]], rtol=1e-9), axis=2)
    assert not near.any()


def test_next_batch_adds_midpoint_rung():
    print("next batch adds a rung where the spread along T peaks")
    point = np.array([[0.6, 60.0, 40.0, 5.0]])

    def peak_at_62(points):
        return 1.0 / (1.0 + np.abs(points[:, 1] - 62.5))

    chosen, rungs = next_batch(np.empty((0, 4)), np.array([1.0]), point, 1, LADDER,
                               spread_at=peak_at_62, domain=DOMAIN)
    assert chosen[0, 1] == 62.5
    assert rungs == sorted(LADDER + (62.5,))

    # Keep the rung when it has the larger spread
    def peak_at_50(points):
        return 1.0 / (1.0 + np.abs(points[:, 1] - 50.0))

    chosen, rungs = next_batch(np.empty((0, 4)), np.array([1.0]), point, 1, LADDER,
                               spread_at=peak_at_50, domain=DOMAIN)
    assert chosen[0, 1] == 50.0
    assert rungs == list(LADDER)


def test_corner_points_near_but_not_on_corners():
    print("sampling: 16 points at 1 and 99 percent of V, slew and load, on the end rungs")
    points = corner_points(DOMAIN)
    assert points.shape == (16, 4)
    assert set(points[:, 1]) == {min(DOMAIN.ladder), max(DOMAIN.ladder)}
    corners = np.array(DOMAIN.corners())
    for column in (0, 2, 3):
        assert not np.isin(points[:, column], corners[:, column]).any()
    assert np.allclose(sorted(set(np.round(points[:, 0], 6))), [0.405, 0.895])
    assert np.allclose(sorted(set(np.round(points[:, 2], 6))),
                       np.round([5.0 * 64 ** 0.01, 5.0 * 64 ** 0.99], 6))
