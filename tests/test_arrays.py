"""jia_qarray's unit pattern: common centroid, point symmetry, a full dummy ring (DR-1)."""
import pytest

from jiasize.arrays import DUMMY, Q1, Q2, PatternError, centroid, count, qarray_pattern

PAIRS = [(8, 14), (6, 13), (5, 8), (1, 8)]


@pytest.mark.parametrize("m1,n", PAIRS)
def test_counts(m1, n):
    grid = qarray_pattern(m1, n)
    assert count(grid, Q1) == m1
    assert count(grid, Q2) == n * m1


@pytest.mark.parametrize("m1,n", PAIRS)
def test_centroids_coincide_at_the_centre(m1, n):
    grid = qarray_pattern(m1, n)
    centre = ((len(grid) - 1) / 2, (len(grid[0]) - 1) / 2)
    assert centroid(grid, Q1) == pytest.approx(centre, abs=1e-12)
    assert centroid(grid, Q2) == pytest.approx(centre, abs=1e-12)


@pytest.mark.parametrize("m1,n", PAIRS)
def test_point_symmetric(m1, n):
    grid = qarray_pattern(m1, n)
    rows, cols = len(grid), len(grid[0])
    for r in range(rows):
        for c in range(cols):
            assert grid[r][c] == grid[rows - 1 - r][cols - 1 - c]


@pytest.mark.parametrize("m1,n", PAIRS)
def test_dummy_ring(m1, n):
    grid = qarray_pattern(m1, n)
    assert set(grid[0]) == {DUMMY} and set(grid[-1]) == {DUMMY}
    assert {row[0] for row in grid} == {DUMMY} and {row[-1] for row in grid} == {DUMMY}


def test_q1_in_the_middle():
    # Q1 near the centre, Q2 around it: Q1's units are no farther out than any Q2 unit's nearest.
    grid = qarray_pattern(8, 14)
    assert [row[5:9] for row in grid[5:7]] == [[Q1] * 4, [Q1] * 4]


def test_centroid_sees_an_offset():
    # The centroid measure itself must tell a shifted set from a centred one, in both directions.
    grid = [[Q1, Q2, Q2], [Q2, Q2, Q2]]
    assert centroid(grid, Q1) == (0, 0)
    grid = [[Q2, Q2, Q2], [Q2, Q2, Q1]]
    assert centroid(grid, Q1) == (1, 2)


@pytest.mark.parametrize("m1,n", [(3, 3), (1, 1)])
def test_both_odd_has_no_point_symmetric_pattern(m1, n):
    with pytest.raises(PatternError, match="both odd"):
        qarray_pattern(m1, n)


@pytest.mark.parametrize("m1,n", [(0, 14), (8, 0), (-1, 14), (8.0, 14)])
def test_bad_counts(m1, n):
    with pytest.raises(PatternError, match="positive whole numbers"):
        qarray_pattern(m1, n)
