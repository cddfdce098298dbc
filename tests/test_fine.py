"""Fine bank decode"""

import pytest

from slotune.fine import cells_on, lines


def test_end_codes():
    assert lines(0) == {"c0": 0, "c1": 0, "c2": 0, "c3": 0, "w0": 1, "w1": 0, "w2": 0, "w3": 0,
                        "r0": 0, "r1": 0, "r2": 0, "r3": 0, "s0": 0, "s1": 0, "s2": 0}
    top = lines(63)
    assert [top[f"c{i}"] for i in range(4)] == [1, 1, 1, 0]
    assert [top[f"w{i}"] for i in range(4)] == [1, 1, 1, 1]
    assert [top[f"r{i}"] for i in range(4)] == [1, 0, 0, 0]
    assert [top[f"s{i}"] for i in range(3)] == [1, 1, 1]


def test_every_code_switches_its_own_count():
    assert [cells_on(lines(code)) for code in range(64)] == list(range(64))


def test_meander_moves_one_row_line_a_cell():
    for code in range(4, 64, 4):
        before, after = lines(code - 1), lines(code)
        rows = [name for name in after if name[0] == "r" and after[name] != before[name]]
        columns = [name for name in after if name[0] in "cw" and after[name] != before[name]]
        assert len(rows) == 1
        assert len(columns) == (2 if code % 16 == 0 else 0)


def test_even_column_fills_from_the_top_row():
    assert [lines(20)[f"r{i}"] for i in range(4)] == [1, 1, 1, 0]
    assert [lines(24)[f"r{i}"] for i in range(4)] == [1, 1, 0, 0]


@pytest.mark.parametrize("code", [-1, 64])
def test_code_outside_range_fails(code):
    with pytest.raises(ValueError):
        lines(code)
