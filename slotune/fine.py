"""Fine bank decode"""


def lines(code):
    """Levels of the fine bank's column, row and single lines for a 6-bit code."""
    if not 0 <= code <= 63:
        raise ValueError(f"fine code {code} is outside 0 to 63")
    cells, singles = code >> 2, code & 3
    column, filled = cells >> 2, cells & 3
    level = {}
    for index in range(4):
        level[f"c{index}"] = int(index < column)
        level[f"w{index}"] = int(index <= column)
    # Odd columns fill rows upward from r0, even columns downward from r3
    odd = column % 2 == 0
    for row in range(4):
        level[f"r{row}"] = int(row < filled) if odd else int(row < 4 - filled)
    for index in range(3):
        level[f"s{index}"] = int(index < singles)
    return level


def cells_on(level):
    """Four-capacitor cells and singles that the lines switch on, by the cells' own decode."""
    on = 0
    for column in range(4):
        for row in range(4):
            if column == 3 and row == 0:
                continue
            row_term = level[f"r{row}"] if column % 2 == 0 else 1 - level[f"r{row}"]
            on += 4 * (level[f"w{column}"] & (level[f"c{column}"] | row_term))
    return on + sum(level[f"s{index}"] for index in range(3))
