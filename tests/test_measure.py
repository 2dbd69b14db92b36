"""Measurement tests"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def ramp(stop, count=1001):
    return [stop * index / (count - 1) for index in range(count)]


# window average of known signals
def test_mean_of_a_ramp_is_its_midpoint():
    times = ramp(1e-3)
    values = [2.0 * time / 1e-3 for time in times]
    assert measure.window_mean(times, values, 0.0, 1e-3) == pytest.approx(1.0, rel=1e-9)
    assert measure.window_mean(times, values, 0.5e-3, 1e-3) == pytest.approx(1.5, rel=1e-9)


def test_mean_weights_uneven_steps_by_time():
    times = [0.0, 1e-6, 10e-6]
    values = [0.0, 1.0, 1.0]
    assert measure.window_mean(times, values, 0.0, 10e-6) == pytest.approx((0.5e-6 + 9e-6) / 10e-6)


def test_mean_outside_the_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.window_mean([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)


# settling
def test_settle_time_of_an_exponential():
    tau = 20e-6
    times = ramp(400e-6, 4001)
    values = [1.8 * (1 - math.exp(-time / tau)) for time in times]
    # within 2% after tau * ln(50)
    assert measure.settle_time(times, values, 1.8, 0.02) == pytest.approx(tau * math.log(50), rel=1e-3)


def test_settle_time_sees_a_late_overshoot():
    times = ramp(500e-6, 501)
    values = [1.8] * 501
    values[300] = 1.9
    assert measure.settle_time(times, values, 1.8, 0.02) == pytest.approx(301e-6, abs=1e-6)


def test_settle_time_fails_when_the_end_is_out_of_band():
    times = ramp(1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, [1.0] * len(times), 1.8, 0.02)


# picking a worst or a best
def test_extremes_in_both_orders():
    times = [0.0, 1.0, 2.0, 3.0]
    assert measure.window_extremes(times, [1.0, 3.0, 2.0, 0.5], 0.0, 3.0) == (0.5, 3.0)
    assert measure.window_extremes(times, [0.5, 2.0, 3.0, 1.0], 0.0, 3.0) == (0.5, 3.0)
    assert measure.window_extremes(times, [0.5, 2.0, 3.0, 1.0], 0.5, 1.5) == (2.0, 2.0)


def test_nearest_word_in_both_orders():
    assert measure.nearest_word({-2: 1.79, 3: 1.812, 5: 1.798}, 1.8) == 5
    assert measure.nearest_word({5: 1.812, -2: 1.798, 3: 1.79}, 1.8) == -2


def test_nearest_word_tie_goes_to_mid_scale():
    assert measure.nearest_word({4: 1.81, -1: 1.79}, 1.8) == -1


def test_largest_step_in_both_orders():
    low_first = {0: 1.0, 1: 1.01, 2: 1.03}
    high_first = {0: 1.0, 1: 1.02, 2: 1.03}
    assert measure.largest_step_pct(low_first) == pytest.approx(0.02 / 1.01 * 100)
    assert measure.largest_step_pct(high_first) == pytest.approx(2.0)


def test_largest_step_needs_adjacent_words():
    with pytest.raises(measure.MeasureError):
        measure.largest_step_pct({0: 1.0, 2: 1.01})


def test_error_is_a_magnitude():
    assert measure.error_pct(1.836, 1.8) == pytest.approx(2.0)
    assert measure.error_pct(1.764, 1.8) == pytest.approx(2.0)


def test_box_drift():
    # 1.8 mV over 145 C on 1.8 V is 6.9 ppm/C
    assert measure.box_drift_ppm({-40: 1.8, 27: 1.8018, 105: 1.8009}) == pytest.approx(0.0018 / 1.8009 / 145 * 1e6, rel=1e-3)


# words and bits
def test_word_bits_are_twos_complement_msb_first():
    assert measure.word_bits(0) == [0, 0, 0, 0, 0]
    assert measure.word_bits(-16) == [1, 0, 0, 0, 0]
    assert measure.word_bits(15) == [0, 1, 1, 1, 1]
    assert measure.word_bits(-1) == [1, 1, 1, 1, 1]
    assert measure.word_bits(6) == [0, 0, 1, 1, 0]
    for word in range(-16, 16):
        assert measure.bits_word(measure.word_bits(word)) == word


def test_word_out_of_range_fails():
    with pytest.raises(measure.MeasureError):
        measure.word_bits(16)


def test_logic_levels():
    assert measure.logic_bits([1.79, 0.01, 1.5, 0.3], 1.8) == [1, 0, 1, 0]
    with pytest.raises(measure.MeasureError):
        measure.logic_bits([0.9], 1.8)


def test_matching_bits_counts_each_position():
    assert measure.matching_bits([1, 0, 1, 0, 1], [1, 0, 1, 0, 1]) == 5
    assert measure.matching_bits([0, 1, 0, 1, 0], [1, 0, 1, 0, 1]) == 0
    assert measure.matching_bits([1, 0, 1, 0, 0], [0, 0, 1, 0, 1]) == 3


# files
def test_read_table_of_a_written_case():
    table = measure.read_table(CASES / "wrdata_two_vectors.dat", ["v(a)", "v(b)"])
    assert table["time"] == [0.0, 1e-6, 2e-6]
    assert table["v(a)"] == [0.0, 0.9, 1.8]
    assert table["v(b)"] == [3.3, 3.3, 3.0]


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.dat", ["v(a)"])


def test_read_table_refuses_a_garbled_line():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "wrdata_garbled.dat", ["v(a)", "v(b)"])


def test_read_table_refuses_too_few_columns():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "wrdata_two_vectors.dat", ["v(a)", "v(b)", "v(c)"])


def test_figures_must_be_printed_once():
    text = "vint = 1.8\nvref = 0.58\nvref = 0.59\n"
    assert measure.parse_figures(text, ["vint"]) == {"vint": 1.8}
    with pytest.raises(measure.MeasureError):
        measure.parse_figures(text, ["vref"])
    with pytest.raises(measure.MeasureError):
        measure.parse_figures("vint = nan\n", ["vint"])
    with pytest.raises(measure.MeasureError):
        measure.parse_figures(text, ["iq"])


# operating points printed by the trim bench
def test_operating_points_of_a_clean_run():
    text = (CASES / "op_points_clean.log").read_text()
    points, failure, line = measure.operating_points(text, 3)
    assert failure is None and line is None
    assert sorted(points) == [0, 1, 2]
    assert points[0] == {"vint": 1.76538, "vref": 0.595041, "vref_ss": 0.595041, "fb": 0.592206}
    assert points[2]["fb"] == 0.591371


def test_operating_points_stop_at_a_transient_fallback():
    text = (CASES / "op_points_fallback.log").read_text()
    points, failure, line = measure.operating_points(text, 3)
    assert failure == 1
    assert "transient op" in line.lower()
    assert list(points) == [0]
    assert points[0]["vint"] == 1.80609


def test_operating_points_refuse_a_garbled_figure():
    with pytest.raises(measure.MeasureError):
        measure.operating_points((CASES / "op_points_garbled.log").read_text(), 2)


def test_operating_points_refuse_a_missing_point():
    with pytest.raises(measure.MeasureError):
        measure.operating_points((CASES / "op_points_truncated.log").read_text(), 2)
    with pytest.raises(measure.MeasureError):
        measure.operating_points((CASES / "op_points_clean.log").read_text(), 4)


def test_operating_points_refuse_an_error_between_points():
    text = "begin 0\npoint 0 vint=1.8\nError: no such device vtrim5\nbegin 1\npoint 1 vint=1.8\n"
    with pytest.raises(measure.MeasureError):
        measure.operating_points(text, 2)


def test_operating_points_refuse_a_point_out_of_order():
    with pytest.raises(measure.MeasureError):
        measure.operating_points("begin 0\npoint 1 vint=1.8\n", 1)
    with pytest.raises(measure.MeasureError):
        measure.operating_points("begin 1\npoint 1 vint=1.8\n", 1)


# regulating state
def regulation(vref=0.595, vref_ss=0.595, fb=0.592, true_vref=0.5952):
    return measure.regulation_problem(vref, vref_ss, fb, true_vref, 1e-3, 0.1e-3, 10e-3)


def test_regulating_state_passes():
    assert regulation() is None
    assert regulation(fb=0.595 - 8e-3) is None
    assert regulation(fb=0.595 + 8e-3) is None


def test_reference_off_its_settled_value_fails_either_side():
    assert "VREF is" in regulation(vref=0.5935, vref_ss=0.5935, fb=0.5935)
    assert "VREF is" in regulation(vref=0.5969, vref_ss=0.5969, fb=0.5969)
    assert regulation(vref=0.5961, vref_ss=0.5961, fb=0.5961) is None


def test_unfinished_soft_start_fails():
    assert "soft start" in regulation(vref_ss=0.5948, fb=0.5948)
    assert "soft start" in regulation(vref_ss=0.5952, fb=0.5952)
    assert regulation(vref_ss=0.59495, fb=0.59495) is None


def test_open_loop_fails_either_side():
    assert "+12.00 mV" in regulation(fb=0.607)
    assert "-12.00 mV" in regulation(fb=0.583)


def test_reference_is_judged_first():
    assert "VREF is" in regulation(vref=0.542, vref_ss=0.1, fb=0.0)
