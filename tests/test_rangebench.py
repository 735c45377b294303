import numpy as np
import pytest

from clevo.prbs import bits
from clevo.rangebench import CASES, HOLD, LEAD_IN, PERIOD, bisect, decisions, pattern_points, period_mean, window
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
        assert start == pytest.approx(0.9, abs=1e-3)
        assert abs(residual) < 1e-3
        assert len(calls) <= 8


def test_bisect_returns_the_clamp_without_a_sign_change():
    start, residual, found = bisect(lambda x: 0.1 + x, 0.2, 1.4, 8)
    assert not found
    assert start == 1.4
    assert residual == pytest.approx(1.5)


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

