"""Matched array patterns"""

# Keep this module free of other packages: the layout scripts import it inside KLayout's own interpreter.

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

    m1: Q1 units; n: the emitter area ratio N (Q2 has n x m1 units). Q1 and Q2 are placed point-symmetric
    about the centre, so their centroids coincide and a linear gradient shifts VBE1 and VBE2 alike. The
    outer ring is dummies, so that every active unit has the same neighbours.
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


# ---- jia_rarray ----
R1, R2, R4, R3A, R3B, R3C = "R1", "R2", "R4", "R3A", "R3B", "R3C"
R3_GROUP = (R3A, R3B, R3C)
DIVIDER_GROUP = (R1, R2, R4)


def _interdigitate_equal(names, units):
    """names[0] names[1] ... then reversed, repeated: ABC CBA ABC CBA. With an even count the
    sequence is a palindrome, so every name has its centroid at the middle."""
    seq = []
    for k in range(units):
        seq.extend(names if k % 2 == 0 else reversed(names))
    return seq


def _spread(counts):
    """Each name's units spread evenly over one sequence: the fewest first, each unit at the free
    slot nearest its ideal place (k + 0.5) L / n; the largest count fills what is left."""
    total = sum(counts.values())
    seq = [None] * total
    order = sorted(counts, key=lambda name: (counts[name], name))
    for name in order[:-1]:
        n = counts[name]
        for k in range(n):
            ideal = (k + 0.5) * total / n - 0.5
            free = min((i for i in range(total) if seq[i] is None), key=lambda i: (abs(i - ideal), i))
            seq[free] = name
    return [order[-1] if s is None else s for s in seq]


def _fold(seq, row_units):
    """Rows of row_units from a sequence, in reading order, filler dummies split over both ends (so a
    palindrome stays point-symmetric)."""
    rows = -(-len(seq) // row_units)
    filler = rows * row_units - len(seq)
    padded = [DUMMY] * (filler // 2) + seq + [DUMMY] * (filler - filler // 2)
    return [padded[r * row_units:(r + 1) * row_units] for r in range(rows)]


def rarray_pattern(r1_units, r2_units, r4_units, r3_units, row_units):
    """The bar grid of jia_rarray, rows from the bottom, each with a dummy bar at both ends.

    R2 and R4 are spread evenly through R1 in the bottom rows; R3A, R3B and R3C (r3_units each) are
    interdigitated ABC CBA in rows of their own above, so that they share a centroid (exactly, for an
    even r3_units: the sequence is then a palindrome, point-symmetric once folded). The divider sits
    nearest the port buses below the array, as its short R2 and R4 feel their wiring most.
    """
    counts = {R1: r1_units, R2: r2_units, R4: r4_units, R3A: r3_units}
    for name, n in counts.items():
        if not isinstance(n, int) or n <= 0:
            raise PatternError(f"{name}: unit count must be a positive whole number, got {n!r}")
    if not isinstance(row_units, int) or row_units < 2:
        raise PatternError(f"row_units must be a whole number of at least 2, got {row_units!r}")
    rows = _fold(_spread({R1: r1_units, R2: r2_units, R4: r4_units}), row_units)
    rows += _fold(_interdigitate_equal(R3_GROUP, r3_units), row_units)
    return [[DUMMY] + row + [DUMMY] for row in rows]
