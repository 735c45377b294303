import itertools
from pathlib import Path

import numpy as np
import pytest

from clevo.decide import decide
from clevo.eye import EyeError, crossings, eye_opening, inner_eye, main, transitions
from clevo.prbs import bits
from synthetic import nrz, write_wrdata

CASES = Path(__file__).parent / "cases"
UI = 800e-12
EDGE = 0.2 * UI
PERIOD = bits(7, 127)
PATTERN = bits(7, 3 * 127)


def jitter(rising_offsets, falling_offsets):
    """Crossing offsets (UI) taken in turn, rising and falling edges separately."""
    rising, falling = itertools.cycle(rising_offsets), itertools.cycle(falling_offsets)
    return lambda k, up: next(rising) if up else next(falling)


def waveform(rising_offsets, falling_offsets, first="rising", amplitude=0.1):
    levels = np.where(PATTERN > 0, amplitude, -amplitude)
    if first == "falling":  # PRBS7 from the all-ones seed starts 0000001: invert it
        levels = -levels
    return nrz(levels, UI, EDGE, jitter(rising_offsets, falling_offsets))


def overload(zero=-0.7, one=-0.05, peak=0.1, delay=0.3):
    """Ones settle below zero, and only the overshoot of each rising edge crosses it.

    A rising edge ramps over 0.2 UI to the peak and decays to the ones' level by half
    a UI after the boundary; a falling edge ramps over 0.2 UI to the zeros' level.
    """
    high = PATTERN > 0
    time, value = [0.0], [one if high[0] else zero]
    for k in range(1, len(PATTERN)):
        boundary = (k + delay) * UI
        if high[k] and not high[k - 1]:
            time += [boundary - 0.1 * UI, boundary + 0.1 * UI, boundary + 0.5 * UI]
            value += [zero, peak, one]
        elif high[k - 1] and not high[k]:
            time += [boundary - 0.1 * UI, boundary + 0.1 * UI]
            value += [one, zero]
    time.append(len(PATTERN) * UI)
    value.append(value[-1])
    return np.array(time), np.array(value)


def with_isi(delay=0.3):
    """Ones at 0.1 V and zeros at -0.1 V, except the first bit of each run: 0.08 V and -0.06 V.

    The unequal ramps spread the crossings from -0.06/0.14 - 0.5 to 0.1/0.16 - 0.5 of the
    edge time, so the horizontal opening is 1 - 0.2 (0.625 - 0.06/0.14) = 0.9607 UI.
    """
    high = PATTERN > 0
    first = np.concatenate(([True], high[1:] != high[:-1]))
    levels = np.where(high, np.where(first, 0.08, 0.1), np.where(first, -0.06, -0.1))
    return nrz(levels, UI, EDGE, start=delay * UI)


ISI_OPENING = 1 - 0.2 * (0.625 - 0.06 / 0.14)


# horizontal opening

def test_clean_eye_is_one_ui():
    time, value = waveform([0.0], [0.0])
    assert eye_opening(time, value, 8.5 * UI, UI, 127) == pytest.approx(1.0, abs=1e-9)
    assert eye_opening(time, value, 8.5 * UI, UI, 127, PERIOD) == pytest.approx(1.0, abs=1e-9)


def test_known_jitter():
    time, value = waveform([-0.05, 0.02, 0.07], [0.0, -0.03, 0.04])
    assert eye_opening(time, value, 8.5 * UI, UI, 127, PERIOD) == pytest.approx(1 - 0.12, abs=1e-9)


@pytest.mark.parametrize("first", ["rising", "falling"])
@pytest.mark.parametrize("rising, falling, opening", [
    ([-0.05, 0.05], [-0.10, 0.10], 0.80),
    ([-0.10, 0.10], [-0.05, 0.05], 0.80),
    ([0.00, 0.10], [-0.15, -0.05], 0.75),
    ([-0.15, -0.05], [0.00, 0.10], 0.75),
    ([0.02, 0.04], [0.02, 0.20], 0.82),
    ([0.02, 0.20], [0.02, 0.04], 0.82),
])
def test_edges_in_both_orders(first, rising, falling, opening):
    time, value = waveform(rising, falling, first)
    assert value[0] * (1 if first == "rising" else -1) < 0
    assert eye_opening(time, value, 8.5 * UI, UI, 127, PERIOD) == pytest.approx(opening, abs=1e-9)


@pytest.mark.parametrize("start", [8.0 * UI, 8.5 * UI, 8.97 * UI, 9.03 * UI])
def test_cluster_straddling_the_ui_boundary(start):
    # crossings at -0.03 and +0.03 UI of the bit boundary: phases near 0.97 and 0.03
    # when the window starts on a boundary; the opening must not depend on the start
    time, value = waveform([-0.03, 0.03], [0.03, -0.03])
    assert eye_opening(time, value, start, UI, 127, PERIOD) == pytest.approx(0.94, abs=1e-9)


def test_no_crossing_in_window():
    time = np.linspace(0, 200e-9, 1001)
    with pytest.raises(EyeError, match="no zero crossing"):
        eye_opening(time, np.full_like(time, 0.1), 50e-9, UI, 127)


def test_truncated_waveform():
    time, value = waveform([0.0], [0.0])
    with pytest.raises(EyeError, match="truncated"):
        eye_opening(time, value, 300 * UI, UI, 127)


def test_window_before_waveform():
    time, value = waveform([0.0], [0.0])
    with pytest.raises(EyeError, match="after the window start"):
        eye_opening(time + 1e-9, value, 0.0, UI, 10)


# crossings against the pattern's transitions

def test_prbs7_period_has_64_transitions():
    assert transitions(PERIOD).sum() == 64
    assert transitions([1, 1, 0, 1]).tolist() == [0, 0, 1, 1]


def test_overload_shape_fails():
    # every bit decides as a zero, yet the overshoot gives one crossing for each
    # transition in total and the crossings' phases cluster into an eye of 0.71 UI
    time, value = overload()
    start = 127 * UI
    assert len(crossings(time, value, start, start + 127 * UI)) == 64
    assert decide(time, value, start, UI, 127, PERIOD)["errors"] == 64
    assert eye_opening(time, value, start, UI, 127) == pytest.approx(0.71, abs=0.01)
    with pytest.raises(EyeError, match="64 zero crossings in 127 UI against the pattern.s 64 transitions, and 64 of its 127 bit boundaries differ"):
        eye_opening(time, value, start, UI, 127, PERIOD)


def test_edge_that_misses_zero_fails():
    # the lone one at bit 6 of the period stays below zero, so two crossings are missing
    levels = np.where(PATTERN > 0, 0.1, -0.1)
    assert PATTERN[127 + 5: 127 + 8].tolist() == [0, 1, 0]
    levels[127 + 6] = -0.02
    time, value = nrz(levels, UI, EDGE)
    with pytest.raises(EyeError, match="62 zero crossings .* 64 transitions"):
        eye_opening(time, value, 127 * UI, UI, 127, PERIOD)


def test_ringing_inside_a_run_fails():
    # a dip through zero in the middle of the run of seven ones at the period's end
    time, value = waveform([0.0], [0.0])
    assert PATTERN[127 + 120: 127 + 127].all()
    dip = (127 + 123.5) * UI
    keep = (time < dip - 0.2 * UI) | (time > dip + 0.2 * UI)
    time = np.concatenate((time[keep], [dip - 0.1 * UI, dip, dip + 0.1 * UI]))
    value = np.concatenate((value[keep], [0.1, -0.02, 0.1]))
    order = np.argsort(time)
    with pytest.raises(EyeError, match="66 zero crossings .* 64 transitions"):
        eye_opening(time[order], value[order], 127 * UI, UI, 127, PERIOD)


@pytest.mark.parametrize("delay", [0.0, 0.45, 0.55, 3.7])
def test_latency_and_window_start_leave_the_check_alone(delay):
    time, value = with_isi(delay)
    for start in (127 * UI, 130.5 * UI):
        assert eye_opening(time, value, start, UI, 127, PERIOD) == pytest.approx(ISI_OPENING, abs=1e-9)


def test_crossing_count_needs_a_ui_ahead_of_the_window():
    time, value = with_isi()
    with pytest.raises(EyeError, match="where the crossing count starts"):
        eye_opening(time, value, time[0], UI, 127, PERIOD)
    assert eye_opening(time, value, time[0], UI, 127) == pytest.approx(ISI_OPENING, abs=1e-9)


def test_window_of_part_of_a_period_fails():
    time, value = waveform([0.0], [0.0])
    with pytest.raises(EyeError, match="not a whole number of 127-bit pattern periods"):
        eye_opening(time, value, 8.5 * UI, UI, 100, PERIOD)
    assert eye_opening(time, value, 8.5 * UI, UI, 254, PERIOD) == pytest.approx(1.0, abs=1e-9)


# vertical opening

def test_inner_eye_of_known_isi():
    time, value = with_isi()
    eye = inner_eye(time, value, 127 * UI, UI, PERIOD)
    assert eye["height"] == pytest.approx(0.14, abs=1e-12)
    assert 0.3 + 0.1 <= eye["latency"] + eye["phase"] <= 0.3 + 0.9
    assert inner_eye(time, value, 127 * UI, UI, PERIOD, uis=254)["height"] == pytest.approx(0.14, abs=1e-12)


def test_inner_eye_of_swapped_sign_is_negative():
    time, value = with_isi()
    assert inner_eye(time, -value, 127 * UI, UI, PERIOD)["height"] == pytest.approx(-0.2, abs=1e-12)


def test_inner_eye_of_the_overload_shape_is_open_below_zero():
    # the inner eye is judged by the pattern's bits, not at zero, so it opens here
    time, value = overload()
    assert inner_eye(time, value, 127 * UI, UI, PERIOD)["height"] == pytest.approx(0.65, abs=1e-12)


def test_inner_eye_needs_both_levels():
    time, value = with_isi()
    with pytest.raises(EyeError, match="both ones and zeros"):
        inner_eye(time, value, 127 * UI, UI, np.ones(127))


# command line

ARGV = ["tran.txt", "--vector", "v(outp)", "--minus", "v(outn)", "--ui-ps", "800",
        "--start-ns", str(127 * 0.8), "--uis", "127", "--prbs", "7", "--name", "eye_low_ui"]


def run(tmp_path, monkeypatch, time, value, argv=ARGV):
    write_wrdata(tmp_path / "tran.txt", time, v_outp=value / 2, v_outn=-value / 2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return main(argv)


def test_command_line(tmp_path, capsys, monkeypatch):
    time, value = with_isi()
    assert run(tmp_path, monkeypatch, time, value) == 0
    assert capsys.readouterr().out == "eye_low_ui = 0.9607\neye_low_vertical_mv = 140.00\n"

    # one vector alone sees half the swing but the same crossings
    assert main(ARGV[:3] + ARGV[5:]) == 0
    assert capsys.readouterr().out == "eye_low_ui = 0.9607\neye_low_vertical_mv = 70.00\n"

    # the data inverted: the same crossings, and the eye closed by the pattern's bits
    swapped = ["tran.txt", "--vector", "v(outn)", "--minus", "v(outp)"] + ARGV[5:]
    assert main(swapped) == 0
    assert capsys.readouterr().out == "eye_low_ui = 0.9607\neye_low_vertical_mv = -200.00\n"

    assert main(ARGV + ["--vertical-name", "eye_low_height_mv"]) == 0
    assert capsys.readouterr().out == "eye_low_ui = 0.9607\neye_low_height_mv = 140.00\n"


def test_command_line_jitter(tmp_path, capsys, monkeypatch):
    # the window starts on a bit boundary, where the jittered crossings straddle both of its ends
    time, value = waveform([-0.05, 0.02, 0.07], [0.0, -0.03, 0.04])
    assert run(tmp_path, monkeypatch, time, value) == 0
    assert capsys.readouterr().out == "eye_low_ui = 0.8800\neye_low_vertical_mv = 200.00\n"


def test_command_line_overload_shape_fails(tmp_path, capsys, monkeypatch):
    time, value = overload()
    assert run(tmp_path, monkeypatch, time, value) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "clevo.eye: 64 zero crossings in 127 UI against the pattern's 64 transitions" in captured.err


def test_command_line_needs_the_pattern(tmp_path, capsys, monkeypatch):
    time, value = with_isi()
    with pytest.raises(SystemExit):
        run(tmp_path, monkeypatch, time, value, ARGV[:-4] + ARGV[-2:])
    assert "--prbs" in capsys.readouterr().err


def test_command_line_truncated(tmp_path, capsys, monkeypatch):
    time, value = with_isi()
    keep = time < 200 * UI
    assert run(tmp_path, monkeypatch, time[keep], value[keep]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "waveform truncated" in captured.err


@pytest.mark.parametrize("case, message", [
    ("none.txt", "no such waveform file"),
    ("empty.txt", "empty waveform file"),
    ("header_only.txt", "fewer than two rows"),
    ("garbled.txt", "not a row of numbers"),
    ("wrong_columns.txt", "columns, header has"),
    ("time_backwards.txt", "does not increase"),
])
def test_command_line_errors(capsys, case, message):
    assert main([str(CASES / case), "--vector", "v(outp)", "--minus", "v(outn)", "--ui-ps", "800",
                 "--start-ns", "0", "--uis", "127", "--prbs", "7"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and message in captured.err
