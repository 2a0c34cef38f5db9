"""Pattern placement: rows of units on one pitch, with dummies at both row ends.

A pattern is one string per row ("ABBA", or "ABBA/BAAB" for two rows); each
letter is one unit. `dummies = N` adds N off-units ('D') at each end of every
row. Positions are integers in database units, so a symmetric pattern puts
the A and B centroids on the same point exactly.
"""


class Slot:
    """One placed unit: row, column, letter ('A', 'B' or 'D'), origin (x, y)."""

    def __init__(self, row, col, letter, x, y):
        self.row, self.col, self.letter, self.x, self.y = row, col, letter, x, y


def full_rows(rows, dummies):
    """The pattern rows with the dummies written in: ['ABBA'] -> ['DABBAD']."""
    return ["D" * dummies + r + "D" * dummies for r in rows]


def place(rows, dummies, pitch_x, pitch_y):
    """Slots of every unit: column c of row r at (c * pitch_x, r * pitch_y)."""
    slots = []
    for r, row in enumerate(full_rows(rows, dummies)):
        for c, letter in enumerate(row):
            slots.append(Slot(r, c, letter, c * pitch_x, r * pitch_y))
    return slots
