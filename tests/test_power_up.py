"""Tests of the edge measurement used by the power-up cases"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

TIMES = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
PULSE = [0.0, 0.0, 1.8, 1.8, 0.0, 0.0]


def test_rising_edge_is_interpolated():
    print("test: READY-like pulse, rising edge at mid-level")
    assert measure.first_crossing(TIMES, PULSE, 0.9) == pytest.approx(1.5)


def test_falling_edge_is_not_taken_for_a_rising_one():
    print("test: falling edge found only when asked for")
    assert measure.first_crossing(TIMES, PULSE, 0.9, rising=False) == pytest.approx(3.5)
    assert measure.first_crossing(TIMES, PULSE, 0.45) == pytest.approx(1.25)


def test_edge_after_a_given_time():
    print("test: second pulse found after the first")
    times = TIMES + [6.0, 7.0]
    values = PULSE + [1.8, 1.8]
    assert measure.first_crossing(times, values, 0.9, after=2.5) == pytest.approx(5.5)


def test_missing_edge_fails():
    print("test: a flat signal has no edge")
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(TIMES, [0.0] * 6, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(TIMES, PULSE, 0.9, after=4.0)


def test_sub_nanosecond_reversal_is_tolerated():
    import power_up
    print("test: a 0.6 ps reversal passes, a 100 us one and a garbled one do not")
    small = "Error: time reversal (0.000506508->0.0005065073697) in Icarus Shim VPI!"
    large = "Error: time reversal (0.000506508->0.000406508) in Icarus Shim VPI!"
    forward = "Error: time reversal (0.000506507->0.000506508) in Icarus Shim VPI!"
    assert power_up.harmless_reversal(small)
    assert not power_up.harmless_reversal(large)
    assert not power_up.harmless_reversal(forward)
    assert not power_up.harmless_reversal("Error: time reversal (abc->0.1) in Icarus Shim VPI!")
    assert not power_up.harmless_reversal("Error: unknown subckt")
