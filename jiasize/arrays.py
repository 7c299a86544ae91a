"""Matched array patterns"""
import math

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


# Q1's second moments about the centre must match Q2's within this share (x^2 and y^2 each of Q2's own,
# xy of the root of Q2's x^2 times y^2). The search stops once it is within SEARCH_GOAL.
MOMENT_TOL = 0.05
SEARCH_GOAL = 0.02


def qarray_pattern(m1, n):
    """The unit grid of jia_qarray, rows from the bottom, each cell Q1, Q2 or D (dummy).

    m1: Q1 units; n: the emitter area ratio N (Q2 has n x m1 units). Q1 and Q2 are placed point-symmetric
    about the centre, so their centroids coincide and a linear gradient shifts VBE1 and VBE2 alike. Q1's
    units are dispersed through the block so that their second moments match Q2's, and a quadratic
    gradient (a stress dome, a thermal bowl) shifts them alike too. The outer ring is dummies, so that
    every active unit has the same neighbours.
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

    # Give the lone centre cell to the class with the odd count, and the corners to the filler dummies
    odd = [name for name, count in ((Q1, q1_units), (Q2, q2_units), (DUMMY, filler)) if count % 2]
    if odd:
        grid[int(rc)][int(cc)] = odd[0]
    placed = 1 if odd and odd[0] == DUMMY else 0
    for r, c in reversed(cells):
        mr, mc = rows - 1 - r, cols - 1 - c
        if placed >= filler:
            break
        if grid[r][c] is None and grid[mr][mc] is None and (r, c) != (mr, mc):
            grid[r][c] = grid[mr][mc] = DUMMY
            placed += 2

    # Disperse Q1 in mirror pairs, Q2 takes the rest
    free = [(r, c) for r in range(rows) for c in range(cols) if grid[r][c] is None]
    for r, c in _disperse(free, q1_units // 2, (rows, cols), centre=odd[:1] == [Q1]):
        grid[r][c] = grid[rows - 1 - r][cols - 1 - c] = Q1
    for r, c in free:
        if grid[r][c] is None:
            grid[r][c] = Q2
    ring = [[DUMMY] * (cols + 2)]
    ring += [[DUMMY] + row + [DUMMY] for row in grid]
    ring += [[DUMMY] * (cols + 2)]
    return ring


def _disperse(free, pairs_wanted, shape, centre):
    """Mirror pairs for Q1 among the free cells (one cell of each pair is returned), chosen so that Q1's
    second moments match those of the rest, with no two Q1 units side by side or corner to corner
    where that can be avoided.

    The start is pairs_wanted cells spread over a half turn of the ellipse of the block's own rms
    spread. Then the swap of one pair, or failing that of two, that lowers (touching units, moment
    error) most is made, until none does or the error is within SEARCH_GOAL.
    """
    rows, cols = shape
    rc, cc = (rows - 1) / 2, (cols - 1) / 2
    mid = (int(rc), int(cc))

    def mirror(cell):
        return (rows - 1 - cell[0], cols - 1 - cell[1])

    candidates = [cell for cell in free if cell != mirror(cell) and cell < mirror(cell)]
    if pairs_wanted == 0:
        return []
    if len(candidates) < pairs_wanted:
        raise PatternError(f"{len(candidates)} free mirror pairs cannot hold {pairs_wanted} Q1 pairs")
    spread = {cell: ((cell[1] - cc) ** 2, (cell[0] - rc) ** 2, (cell[0] - rc) * (cell[1] - cc)) for cell in free}
    total = [sum(m[i] for m in spread.values()) for i in range(3)]
    units = 2 * pairs_wanted + (1 if centre else 0)

    def cost(chosen):
        q1 = [2 * sum(spread[cell][i] for cell in chosen) for i in range(3)]
        others = len(free) - units + (1 if centre else 0)
        mean1 = [v / units for v in q1]
        mean2 = [(t - v) / others for t, v in zip(total, q1)]
        error = max(abs(mean1[0] / mean2[0] - 1), abs(mean1[1] / mean2[1] - 1),
                    abs(mean1[2] - mean2[2]) / (mean2[0] * mean2[1]) ** 0.5)
        placed = set(chosen) | {mirror(cell) for cell in chosen} | ({mid} if centre else set())
        touching = sum((r + dr, c + dc) in placed for r, c in placed
                       for dr in (-1, 0, 1) for dc in (-1, 0, 1) if dr or dc) // 2
        return (touching, round(error, 12))

    # Start on the ellipse of the block's rms spread
    sx, sy = (2 * total[0] / len(free)) ** 0.5, (2 * total[1] / len(free)) ** 0.5
    chosen = []
    for k in range(pairs_wanted):
        angle = math.pi * (k + 0.5) / pairs_wanted
        want = (rc + sy * math.sin(angle), cc + sx * math.cos(angle))

        def miss(cell):
            return min((a[0] - want[0]) ** 2 + (a[1] - want[1]) ** 2 for a in (cell, mirror(cell)))
        chosen.append(min((cell for cell in candidates if cell not in chosen), key=lambda cell: (miss(cell), cell)))

    # Swap pairs while that lowers the cost
    best = cost(chosen)
    while not (best[0] == 0 and best[1] <= SEARCH_GOAL):
        trial = None
        for i in range(pairs_wanted):
            for cell in candidates:
                if cell not in chosen:
                    option = chosen[:i] + [cell] + chosen[i + 1:]
                    value = cost(option)
                    if value < best and (trial is None or value < trial[0]):
                        trial = (value, option)
        if trial is None:
            trial = _swap_two(chosen, candidates, cost, best)
        if trial is None:
            break
        best, chosen = trial
    return sorted(chosen)


def _swap_two(chosen, candidates, cost, best):
    """The first swap of two chosen pairs that lowers the cost, or None."""
    unused = [cell for cell in candidates if cell not in chosen]
    for i in range(len(chosen)):
        for j in range(i + 1, len(chosen)):
            for a in range(len(unused)):
                for b in range(a + 1, len(unused)):
                    option = list(chosen)
                    option[i], option[j] = unused[a], unused[b]
                    value = cost(option)
                    if value < best:
                        return value, option
    return None


def centroid(grid, name):
    """Centroid (row, column) of the cells named name, in unit pitches."""
    cells = [(r, c) for r, row in enumerate(grid) for c, cell in enumerate(row) if cell == name]
    if not cells:
        raise PatternError(f"no {name} cell in the pattern")
    return (sum(r for r, _ in cells) / len(cells), sum(c for _, c in cells) / len(cells))


def second_moments(grid, name):
    """Mean (x^2, y^2, xy) of the cells named name about the grid's centre, in unit pitches squared
    (x along a row)."""
    cells = [(r, c) for r, row in enumerate(grid) for c, cell in enumerate(row) if cell == name]
    if not cells:
        raise PatternError(f"no {name} cell in the pattern")
    rc, cc = (len(grid) - 1) / 2, (len(grid[0]) - 1) / 2
    return tuple(sum(f(r - rc, c - cc) for r, c in cells) / len(cells)
                 for f in (lambda y, x: x * x, lambda y, x: y * y, lambda y, x: x * y))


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
