import itertools

import numpy as np
import pytest

from clevo.eye import EyeError, eye_opening, main
from clevo.prbs import bits
from synthetic import nrz, write_wrdata

UI = 800e-12
EDGE = 0.2 * UI
PATTERN = bits(7, 160)


def jitter(rising_offsets, falling_offsets):
    """Crossing offsets (UI) taken in turn, rising and falling edges separately."""
    rising, falling = itertools.cycle(rising_offsets), itertools.cycle(falling_offsets)
    return lambda k, up: next(rising) if up else next(falling)


def waveform(rising_offsets, falling_offsets, first="rising", amplitude=0.1):
    levels = np.where(PATTERN > 0, amplitude, -amplitude)
    if first == "falling":  # PRBS7 from the all-ones seed starts 0000001: invert it
        levels = -levels
    return nrz(levels, UI, EDGE, jitter(rising_offsets, falling_offsets))


def test_clean_eye_is_one_ui():
    time, value = waveform([0.0], [0.0])
    assert eye_opening(time, value, 8.5 * UI, UI, 127) == pytest.approx(1.0, abs=1e-9)


def test_known_jitter():
    time, value = waveform([-0.05, 0.02, 0.07], [0.0, -0.03, 0.04])
    assert eye_opening(time, value, 8.5 * UI, UI, 127) == pytest.approx(1 - 0.12, abs=1e-9)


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
    assert eye_opening(time, value, 8.5 * UI, UI, 127) == pytest.approx(opening, abs=1e-9)


@pytest.mark.parametrize("start", [8.0 * UI, 8.5 * UI, 8.97 * UI, 9.03 * UI])
def test_cluster_straddling_the_ui_boundary(start):
    # crossings at -0.03 and +0.03 UI of the bit boundary: phases near 0.97 and 0.03
    # when the window starts on a boundary; the opening must not depend on the start
    time, value = waveform([-0.03, 0.03], [0.03, -0.03])
    assert eye_opening(time, value, start, UI, 127) == pytest.approx(0.94, abs=1e-9)


def test_no_crossing_in_window():
    time = np.linspace(0, 200e-9, 1001)
    with pytest.raises(EyeError, match="no zero crossing"):
        eye_opening(time, np.full_like(time, 0.1), 50e-9, UI, 127)


def test_truncated_waveform():
    time, value = waveform([0.0], [0.0])
    with pytest.raises(EyeError, match="truncated"):
        eye_opening(time, value, 40 * UI, UI, 127)


def test_window_before_waveform():
    time, value = waveform([0.0], [0.0])
    with pytest.raises(EyeError, match="after the window start"):
        eye_opening(time + 1e-9, value, 0.0, UI, 10)


def test_command_line(tmp_path, capsys, monkeypatch):
    time, value = waveform([-0.05, 0.02, 0.07], [0.0, -0.03, 0.04])
    write_wrdata(tmp_path / "tran.txt", time, v_outp=value / 2, v_outn=-value / 2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    argv = ["tran.txt", "--vector", "v(outp)", "--minus", "v(outn)", "--ui-ps", "800",
            "--start-ns", str(8.5 * 0.8), "--uis", "127", "--name", "eye_low_ui"]
    assert main(argv) == 0
    assert capsys.readouterr().out == "eye_low_ui = 0.8800\n"
    # one vector alone sees half the swing but the same crossings
    assert main(argv[:3] + argv[5:]) == 0
    assert capsys.readouterr().out == "eye_low_ui = 0.8800\n"


def test_command_line_errors(tmp_path, capsys):
    assert main([str(tmp_path / "none.txt"), "--vector", "v(outp)", "--ui-ps", "800",
                 "--start-ns", "0", "--uis", "10"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "none.txt: no such waveform file" in captured.err
