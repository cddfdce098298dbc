"""Loop bench"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from slotune.waves import MeasureError  # noqa: E402


def test_lock_code_on_the_line():
    code, frequency_at = loop.lock_code_between((36, 52), (4.0160e9, 3.9840e9), 4.0e9)
    assert code == pytest.approx(44.0)
    assert frequency_at(36) == pytest.approx(4.0160e9)
    assert frequency_at(40) == pytest.approx(4.0080e9)


def test_lock_code_near_one_end():
    code, _ = loop.lock_code_between((36, 52), (4.0020e9, 3.9700e9), 4.0e9)
    assert code == pytest.approx(37.0)


@pytest.mark.parametrize("codes, frequencies", [
    ((36, 52), (3.99e9, 3.98e9)),
    ((36, 52), (4.02e9, 4.01e9)),
    ((36, 52), (3.98e9, 4.02e9)),
    ((52, 36), (4.02e9, 3.98e9)),
])
def test_target_outside_or_reversed_fails(codes, frequencies):
    with pytest.raises(MeasureError):
        loop.lock_code_between(codes, frequencies, 4.0e9)


def test_bits_are_lsb_first():
    assert loop.bits(49, 8) == [1, 0, 0, 0, 1, 1, 0, 0]
    assert loop.bits(2, 4) == [0, 1, 0, 0]


def test_logic_constants_follow_the_preset():
    lines = loop.logic_lines(36, 2)
    assert "apreset5 preset5_d logic_one" in lines
    assert "apreset2 preset2_d logic_one" in lines
    assert "apreset0 preset0_d logic_zero" in lines
    assert "agear1 gear1_d logic_one" in lines
    assert "agear0 gear0_d logic_zero" in lines
    assert 'delay=1p' in lines
