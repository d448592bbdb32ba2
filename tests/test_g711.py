import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import g711  # noqa: E402

LOW = 0.8 / 0.6 * 8159 / 1000  # 0.8 mV in units


def test_unit():
    assert g711.mv_to_units(600) == pytest.approx(8159)
    assert g711.units_to_mv(1) == pytest.approx(0.07354, abs=1e-5)
    assert g711.mv_to_units(0.8) == pytest.approx(LOW)


def test_decision_levels():
    levels = g711.decision_levels()
    assert len(levels) == 127
    assert levels[:3] == [1, 3, 5]
    assert levels[14:17] == [29, 31, 35]  # segment 0 ends, segment 1 steps by 4
    assert levels[-1] == 7903
    assert levels == sorted(set(levels))


@pytest.mark.parametrize("units, character", [
    (0, 0xFF), (0.99, 0xFF), (1, 0xFE), (-0.5, 0x7F), (-1, 0x7E),
    (31, 0xEF), (30.9, 0xF0), (-31, 0x6F),
    (7903, 0x80), (7902.9, 0x81), (1e6, 0x80), (-7903, 0x00), (-1e6, 0x00),
])
def test_encode(units, character):
    assert g711.encode(units) == character


@pytest.mark.parametrize("character, units", [
    (0xFF, 0), (0x7F, 0), (0xFE, 2), (0x7E, -2), (0xEF, 33), (0x6F, -33), (0x80, 8031), (0x00, -8031),
])
def test_decode(character, units):
    assert g711.decode(character) == units


def test_decode_lands_inside_its_interval():
    for character in range(256):
        assert g711.encode(g711.decode(character)) == character or g711.decode(character) == 0


@pytest.mark.parametrize("units, character, expected", [
    (20, g711.encode(20), 0),
    (1 + LOW, 0xFF, 1),             # above the first level
    (-LOW / 2, 0xFF, 0.5),          # across the sign boundary
    (LOW, 0x7F, 1),
    (463 - LOW, 0xC0, 1),           # code (3,15): lower edge in segment 3
    (479 + 16, 0xC0, 1),            # upper edge is (4,0), half a step is 16 units
    (-479 - 16, 0x40, 1),           # the same interval, negative
    (-463 + LOW, 0x40, 1),
    (1183 - 9.6, 0xAC, 0.3),        # code (5,3), half a step is 32 units
    (1247 + 64, 0xAC, 2),
    (7903 - 128, 0x80, 1),          # top interval, open upward
    (1e6, 0x80, 0),
    (-1e6, 0x00, 0),
])
def test_miss(units, character, expected):
    assert g711.miss(units, character) == pytest.approx(expected, abs=1e-9)


def test_numpy_values():
    # Bench scripts build characters from numpy comparisons, which gives numpy integers.
    character = (0 << 1) | (np.float64(1.2) > 0.9)
    assert g711.decode(character) == g711.decode(1)
    assert g711.miss(np.float64(-20.0), np.int64(0xFF)) == pytest.approx(20 / LOW)
    assert g711.encode(np.float64(7903.0)) == 0x80


@pytest.mark.parametrize("bad", [-1, 256, 1.5, "0x80", True])
def test_decode_rejects(bad):
    with pytest.raises(ValueError):
        g711.decode(bad)


def test_encode_rejects_nan():
    with pytest.raises(ValueError):
        g711.encode(float("nan"))
