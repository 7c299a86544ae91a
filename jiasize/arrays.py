"""Placement patterns of the matched arrays, shared by the netlist writer and the layout scripts.

jia_qarray (architecture section 2.3, DR-1): Q1 is m1 separate npn13G2 units, Q2 is N x m1 separate
units. Both sets are placed point-symmetric about the array's centre, so their centroids coincide
and a linear gradient (oxide, temperature, stress) shifts VBE1 and VBE2 alike. A ring of dummy units
gives every active unit the same neighbourhood, so that the outer ones etch as the inner ones do.

Pure Python: KLayout's own interpreter imports this too.
"""

Q1, Q2, DUMMY = "Q1", "Q2", "D"


class PatternError(ValueError):
    """Counts that no point-symmetric pattern can hold."""


def _grid_shape(active_units, q1_units, q2_units):
    """Rows and columns of the active block: near square, with few filler dummies.

    A point-symmetric pattern pairs every cell with its mirror; only the centre cell (odd rows and odd
    columns) stands alone. So at most one of Q1, Q2 and the filler may have an odd count.
    """
    best = None
    for rows in range(1, active_units + 1):
        cols = -(-active_units // rows)
        if cols < rows:
            break
        filler = rows * cols - active_units
        odd_classes = sum(count % 2 for count in (q1_units, q2_units, filler))
        centre = rows % 2 == 1 and cols % 2 == 1
        if odd_classes > (1 if centre else 0):
            continue
        score = (2 * filler + (cols - rows), filler)
        if best is None or score < best[0]:
            best = (score, rows, cols)
    if best is None:
        raise PatternError(
            f"no point-symmetric block holds {q1_units} Q1 and {q2_units} Q2 units: "
            "m1 and N x m1 are both odd")
    return best[1], best[2]


def qarray_pattern(m1, n):
    """The unit grid of jia_qarray, rows from the bottom, each cell Q1, Q2 or D (dummy).

    m1: Q1 units; n: the emitter area ratio N (Q2 has n x m1 units). The outer ring is dummies.
    """
    if not isinstance(m1, int) or not isinstance(n, int) or m1 <= 0 or n <= 0:
        raise PatternError(f"m1 and n must be positive whole numbers, got m1={m1!r} n={n!r}")
    q1_units, q2_units = m1, n * m1
    rows, cols = _grid_shape(q1_units + q2_units, q1_units, q2_units)
    rc, cc = (rows - 1) / 2, (cols - 1) / 2

    # Cells in mirror pairs, nearest the centre first; the order within a distance is fixed so that
    # the same counts always give the same pattern.
    def key(cell):
        r, c = cell
        return ((r - rc) ** 2 + (c - cc) ** 2, abs(r - rc), r, c)

    cells = sorted(((r, c) for r in range(rows) for c in range(cols)), key=key)
    grid = [[None] * cols for _ in range(rows)]
    filler = rows * cols - q1_units - q2_units
    # Q1 takes the centre, filler dummies the corners, Q2 the rest; the lone centre cell goes to the
    # class with the odd count.
    odd = [name for name, count in ((Q1, q1_units), (Q2, q2_units), (DUMMY, filler)) if count % 2]
    if odd:
        grid[int(rc)][int(cc)] = odd[0]
    want = {Q1: q1_units, DUMMY: filler}
    placed = {Q1: 0, DUMMY: 0}
    if odd and odd[0] in placed:
        placed[odd[0]] += 1

    def place_pairs(name, order):
        for r, c in order:
            if placed[name] >= want[name]:
                return
            mr, mc = rows - 1 - r, cols - 1 - c
            if grid[r][c] is None and grid[mr][mc] is None and (r, c) != (mr, mc):
                grid[r][c] = grid[mr][mc] = name
                placed[name] += 2

    place_pairs(Q1, cells)
    place_pairs(DUMMY, reversed(cells))
    for r in range(rows):
        for c in range(cols):
            if grid[r][c] is None:
                grid[r][c] = Q2
    ring = [[DUMMY] * (cols + 2)]
    ring += [[DUMMY] + row + [DUMMY] for row in grid]
    ring += [[DUMMY] * (cols + 2)]
    return ring


def centroid(grid, name):
    """Centroid (row, column) of the cells named name, in unit pitches."""
    cells = [(r, c) for r, row in enumerate(grid) for c, cell in enumerate(row) if cell == name]
    if not cells:
        raise PatternError(f"no {name} cell in the pattern")
    return (sum(r for r, _ in cells) / len(cells), sum(c for _, c in cells) / len(cells))


def count(grid, name):
    return sum(row.count(name) for row in grid)
