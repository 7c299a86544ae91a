"""Array pattern tests"""
import pytest

from jiasize.arrays import (DUMMY, MOMENT_TOL, Q1, Q2, PatternError, centroid, count, qarray_pattern,
                            second_moments)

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


def moments_of(grid, name):
    """Mean (x^2, y^2, xy) about the grid's centre, in pitches squared, computed here apart from the
    module's own."""
    rc, cc = (len(grid) - 1) / 2, (len(grid[0]) - 1) / 2
    cells = [(r - rc, c - cc) for r, row in enumerate(grid) for c, cell in enumerate(row) if cell == name]
    return (sum(x * x for _, x in cells) / len(cells), sum(y * y for y, _ in cells) / len(cells),
            sum(x * y for y, x in cells) / len(cells))


def moment_error(grid):
    q1, q2 = moments_of(grid, Q1), moments_of(grid, Q2)
    return max(abs(q1[0] / q2[0] - 1), abs(q1[1] / q2[1] - 1), abs(q1[2] - q2[2]) / (q2[0] * q2[1]) ** 0.5)


def test_moment_tolerance_is_pinned():
    assert MOMENT_TOL == 0.05


@pytest.mark.parametrize("m1,n", [(8, 14), (10, 18)])
def test_q1_second_moments_match_q2(m1, n):
    grid = qarray_pattern(m1, n)
    error = moment_error(grid)
    print(f"m1 = {m1} N = {n}: Q1 {moments_of(grid, Q1)} Q2 {moments_of(grid, Q2)} error {error:.4f}")
    assert error <= MOMENT_TOL


@pytest.mark.parametrize("m1,n", [(8, 14), (10, 18)])
def test_q1_units_never_touch(m1, n):
    grid = qarray_pattern(m1, n)
    cells = {(r, c) for r, row in enumerate(grid) for c, cell in enumerate(row) if cell == Q1}
    for r, c in cells:
        near = {(r + dr, c + dc) for dr in (-1, 0, 1) for dc in (-1, 0, 1) if dr or dc}
        assert not near & cells, f"Q1 unit at ({r}, {c}) touches another"


def test_compact_block_fails_the_moment_tolerance():
    # Q1 as one 2 x 4 block at the centre shares the centroid but not the second moments
    grid = [[DUMMY] * 14] + [[DUMMY] + [Q2] * 12 + [DUMMY] for _ in range(10)] + [[DUMMY] * 14]
    for r in (5, 6):
        grid[r][5:9] = [Q1] * 4
    assert centroid(grid, Q1) == centroid(grid, Q2)
    assert moment_error(grid) > 10 * MOMENT_TOL


def test_second_moments_on_a_small_grid():
    # Q1 at two corners of a 3 x 3 grid, about its centre (1, 1): x^2 = y^2 = 1, xy = 1 and -1 averaged
    grid = [[Q1, Q2, Q2], [Q2, Q2, Q2], [Q2, Q2, Q1]]
    assert second_moments(grid, Q1) == (1.0, 1.0, 1.0)
    grid = [[Q2, Q2, Q1], [Q2, Q2, Q2], [Q1, Q2, Q2]]
    assert second_moments(grid, Q1) == (1.0, 1.0, -1.0)
    grid = [[Q2, Q1, Q2], [Q2, Q2, Q2], [Q2, Q1, Q2]]
    assert second_moments(grid, Q1) == (0.0, 1.0, 0.0)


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


# ---- jia_rarray ----
from jiasize.arrays import R1, R2, R3A, R3B, R3C, R4, rarray_pattern  # noqa: E402

RPAIRS = [dict(r1_units=57, r2_units=11, r4_units=9, r3_units=16, row_units=26),
          dict(r1_units=26, r2_units=5, r4_units=4, r3_units=8, row_units=12)]


@pytest.mark.parametrize("kw", RPAIRS)
def test_rarray_counts_and_end_dummies(kw):
    grid = rarray_pattern(**kw)
    assert count(grid, R1) == kw["r1_units"] and count(grid, R2) == kw["r2_units"]
    assert count(grid, R4) == kw["r4_units"]
    assert count(grid, R3A) == count(grid, R3B) == count(grid, R3C) == kw["r3_units"]
    assert all(row[0] == DUMMY and row[-1] == DUMMY for row in grid)
    assert len({len(row) for row in grid}) == 1 and len(grid[0]) == kw["row_units"] + 2


@pytest.mark.parametrize("kw", RPAIRS)
def test_rarray_r3_share_a_centroid(kw):
    grid = rarray_pattern(**kw)
    ca, cb, cc = (centroid(grid, n) for n in (R3A, R3B, R3C))
    assert ca == pytest.approx(cb, abs=1e-12) and cc == pytest.approx(cb, abs=1e-12)


@pytest.mark.parametrize("kw", RPAIRS)
def test_rarray_r3_interdigitated(kw):
    # No R3 resistor has three bars side by side: the three alternate along every row.
    grid = rarray_pattern(**kw)
    for row in grid:
        for i in range(len(row) - 2):
            assert not (row[i] == row[i + 1] == row[i + 2] and row[i] in (R3A, R3B, R3C))


@pytest.mark.parametrize("kw", RPAIRS)
def test_rarray_r2_spread_through_r1(kw):
    # R2's bars lie spread along the divider's sequence: no two adjacent, the largest gap at most
    # twice the even spacing.
    grid = rarray_pattern(**kw)
    seq = [cell for row in grid for cell in row[1:-1] if cell in (R1, R2, R4)]
    where = [i for i, cell in enumerate(seq) if cell == R2]
    gaps = [b - a for a, b in zip(where, where[1:])]
    even = len(seq) / kw["r2_units"]
    assert min(gaps) >= 2 and max(gaps) <= 2 * even


def test_rarray_divider_below_r3():
    grid = rarray_pattern(**RPAIRS[0])
    rows_of = {name: {r for r, row in enumerate(grid) if name in row} for name in (R1, R3A)}
    assert max(rows_of[R1]) < min(rows_of[R3A])


@pytest.mark.parametrize("bad", [dict(r1_units=0), dict(r3_units=-2), dict(r2_units=2.0), dict(row_units=1)])
def test_rarray_bad_counts(bad):
    with pytest.raises(PatternError):
        rarray_pattern(**{**RPAIRS[0], **bad})
