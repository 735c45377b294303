import numpy as np
import pytest

from clevo.prbs import bits
from clevo.rangebench import CASES, HOLD, LEAD_IN, PERIOD, bisect, decisions, pattern_points, period_mean, summary, window
from clevo.waveform import WaveformError


def test_period_mean_of_a_known_waveform():
    time = np.linspace(0, 10e-9, 1001)
    value = 0.2 + 0.1 * np.sin(2 * np.pi * time / 2e-9)
    assert period_mean(time, value, 1e-9, 4e-9) == pytest.approx(0.2, abs=1e-5)
    ramp = time / 10e-9
    assert period_mean(time, ramp, 0.0, 5e-9) == pytest.approx(0.25, rel=1e-6)


def test_period_mean_needs_the_whole_window():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(WaveformError):
        period_mean(time, time, 8e-9, 4e-9)


def test_bisect_finds_the_null_from_either_order():
    for low, high in ((0.2, 1.4), (1.4, 0.2)):
        calls = []

        def error(x):
            calls.append(x)
            return 0.3 * (x - 0.9) + 0.05 * (x - 0.9) ** 3

        start, residual, found = bisect(error, low, high, 8)
        assert found
        assert start == pytest.approx(0.9, abs=1.2 / 2**6)
        assert abs(residual) < 0.3 * 1.2 / 2**6
        assert len(calls) == 8


def test_bisect_brackets_a_step():
    start, residual, found = bisect(lambda x: 0.09 if x < 0.147e-3 else -0.17, 0.0, 0.4e-3, 8)
    assert found
    assert start == pytest.approx(0.147e-3, abs=0.4e-3 / 2**6)


def test_bisect_takes_known_ends_without_a_call():
    calls = []

    def error(x):
        calls.append(x)
        return 0.45 - x

    start, residual, found = bisect(error, 0.0, 1.0, 6, known={0.0: 0.45})
    assert found
    assert calls[0] == 1.0 and 0.0 not in calls
    assert len(calls) == 6
    assert start == pytest.approx(0.45, abs=1 / 2**5)


def test_bisect_stops_at_the_tolerance():
    calls = []

    def error(x):
        calls.append(x)
        return 0.4 - x

    start, residual, found = bisect(error, 0.0, 1.0, 20, tolerance=0.01)
    assert found
    assert abs(residual) <= 0.01
    assert start == pytest.approx(0.4, abs=0.01)
    assert len(calls) < 10
    assert bisect(error, 0.0, 1.0, 20, tolerance=0.0)[1] != residual


def test_bisect_returns_the_smaller_error_without_a_sign_change():
    start, residual, found = bisect(lambda x: 0.1 + x, 0.2, 1.4, 8)
    assert not found
    assert start == 0.2
    assert residual == pytest.approx(0.3)
    start, residual, found = bisect(lambda x: 2.0 - x, 0.2, 1.4, 8)
    assert not found
    assert start == 1.4
    assert residual == pytest.approx(0.6)


def test_pattern_starts_at_the_mean_and_keeps_the_bits():
    case = CASES["high_50u"]
    points = np.array(pattern_points(case))
    assert points[0, 1] == pytest.approx(case.mean)
    assert np.all(np.diff(points[:, 0]) >= 0)
    begin, length = window(case)
    assert begin == pytest.approx(HOLD + LEAD_IN * case.ui)
    assert length == pytest.approx(PERIOD * case.ui)
    middles = begin + (np.arange(PERIOD) + 0.5) * case.ui
    levels = np.interp(middles, points[:, 0], points[:, 1])
    assert np.array_equal(levels > case.mean, bits(7, PERIOD) > 0)


def test_decisions_count_a_stuck_output():
    case = CASES["low_10u"]
    begin, length = window(case)
    time = np.linspace(0, begin + length + case.ui, 5000)
    stuck = decisions(time, np.full_like(time, 0.2), case)
    assert stuck["errors"] == int(PERIOD - bits(7, PERIOD).sum())
    inverted = decisions(time, np.full_like(time, -0.2), case)
    assert inverted["errors"] == int(bits(7, PERIOD).sum())


def test_decisions_of_the_sent_pattern_are_right():
    case = CASES["low_50u"]
    points = np.array(pattern_points(case))
    time = np.linspace(0, points[-1, 0], 40000)
    value = np.interp(time, points[:, 0], points[:, 1]) - case.mean
    assert decisions(time, value, case)["errors"] == 0
    assert decisions(time, -value, case)["errors"] > 0


def test_pattern_holds_the_given_current_before_the_bits():
    case = CASES["high_2m"]
    points = np.array(pattern_points(case, hold=0.3e-3))
    assert points[0, 1] == pytest.approx(0.3e-3)
    assert np.interp(HOLD * 0.9, points[:, 0], points[:, 1]) == pytest.approx(0.3e-3)
    begin, _ = window(case)
    middles = begin + (np.arange(PERIOD) + 0.5) * case.ui
    levels = np.interp(middles, points[:, 0], points[:, 1])
    assert np.array_equal(levels > case.mean, bits(7, PERIOD) > 0)


def test_nine_db_levels_of_the_2m_case():
    case = CASES["high_2m_9db"]
    assert case.low == pytest.approx(0.288e-3, rel=2e-3)
    assert case.high == pytest.approx(2.288e-3, rel=2e-3)
    assert case.mean == pytest.approx(1.288e-3, rel=2e-3)
    assert case.high / case.low == pytest.approx(10 ** 0.9)
    ideal = CASES["low_500u"]
    assert (ideal.low, ideal.high, ideal.mean) == (0.0, 500e-6, 250e-6)


def test_nine_db_pattern_keeps_its_zeros_lit():
    case = CASES["low_500u_9db"]
    points = np.array(pattern_points(case))
    begin, _ = window(case)
    middles = begin + (np.arange(PERIOD) + 0.5) * case.ui
    levels = np.interp(middles, points[:, 0], points[:, 1])
    assert levels.min() == pytest.approx(case.low)
    assert levels.max() == pytest.approx(case.high)
    assert np.array_equal(levels > case.mean, bits(7, PERIOD) > 0)


def test_groups_of_the_cases():
    assert [CASES[name].group for name in ("high_10u", "low_50u", "high_500u_9db", "low_2m", "high_2m_9db")] == [
        "small", "small", "medium", "overload", "overload"]
    assert not any(name.startswith(("high_10u_", "low_50u_")) for name in CASES)


def test_summary_adds_each_group_and_takes_the_least_headroom():
    figures = {
        "high_10u_bit_errors": 0, "low_500u_bit_errors": 2, "high_500u_9db_bit_errors": 1,
        "high_2m_bit_errors": 3, "low_2m_9db_bit_errors": 0,
        "high_2m_tail1_headroom_least_mv": 12.0, "low_2m_9db_tail1_headroom_least_mv": -4.0,
    }
    names = ["high_10u", "low_500u", "high_500u_9db", "high_2m", "low_2m_9db"]
    totals = summary(names, figures)
    assert totals == {"small_bit_errors": 0, "medium_bit_errors": 3, "overload_bit_errors": 3,
                      "tail1_headroom_least_mv": -4.0, "bit_errors": 6}
    assert summary(list(reversed(names)), figures) == totals


def test_summary_needs_every_case():
    with pytest.raises(KeyError):
        summary(["high_10u", "low_2m"], {"high_10u_bit_errors": 0})
