import numpy as np
import pytest

from clevo.decide import decide, main, parse_segment
from clevo.prbs import bits
from synthetic import nrz, write_wrdata

UI = 800e-12
PATTERN = bits(7, 127)
DELAY = 3.4  # channel latency in UI


def channel(pattern, ui, delay, count, planted=None, amplitude=0.2, origin=0.0):
    """Received waveform: the pattern (bit 0 at origin) delayed by delay UI, +-amplitude,
    with the received bit `planted` replaced by a wrong level (volts)."""
    total = count + 8
    sent = pattern[np.arange(total) % len(pattern)]
    levels = np.where(sent > 0, amplitude, -amplitude)
    if planted is not None:
        index, level = planted
        levels[index] = level
    # received bit n spans origin + (n + delay) UI; prepend a bit for the time before it
    levels = np.concatenate([[levels[0]], levels])
    return nrz(levels, ui, 0.2 * ui, start=origin + (delay - 1) * ui)


@pytest.mark.parametrize("sent, wrong", [(1, -0.08), (0, 0.08)])
def test_planted_wrong_bit(sent, wrong):
    index = next(n for n in range(40, 127) if PATTERN[n] == sent)
    time, value = channel(PATTERN, UI, DELAY, 200, planted=(index, wrong))
    result = decide(time, value, 20 * UI, UI, 150, PATTERN)
    assert result["errors"] == 1
    assert result["margin_mv"] == pytest.approx(80.0, abs=1e-6)
    assert result["latency"] == 3
    assert result["centre"] == pytest.approx(0.9, abs=0.01)


def test_clean_channel():
    time, value = channel(PATTERN, UI, DELAY, 200)
    result = decide(time, value, 20 * UI, UI, 150, PATTERN)
    assert (result["errors"], result["latency"]) == (0, 3)
    assert result["margin_mv"] == pytest.approx(200.0)


def test_inverted_channel_fails():
    time, value = channel(PATTERN, UI, DELAY, 200)
    assert decide(time, -value, 20 * UI, UI, 150, PATTERN)["errors"] > 40


def test_latency_outside_the_search():
    time, value = channel(PATTERN, UI, 12.4, 200)
    assert decide(time, value, 30 * UI, UI, 150, PATTERN, max_shift=16)["latency"] == 12
    assert decide(time, value, 30 * UI, UI, 150, PATTERN, max_shift=8)["errors"] > 40


def test_truncated():
    time, value = channel(PATTERN, UI, DELAY, 100)
    with pytest.raises(ValueError, match="truncated"):
        decide(time, value, 20 * UI, UI, 150, PATTERN)


def test_two_segments_command_line(tmp_path, capsys):
    # 622 Mb/s from t = 0, then 1.25 Gb/s with its pattern starting at 400 ns
    slow = 1 / 622.08e6
    t1, v1 = channel(PATTERN, slow, 1.3, 250, planted=(60, -0.05) if PATTERN[60] else (60, 0.05))
    t2, v2 = channel(PATTERN, UI, DELAY, 300, origin=400e-9, amplitude=0.15)
    keep = t1 < t2[0]
    time, value = np.concatenate([t1[keep], t2]), np.concatenate([v1[keep], v2])
    path = write_wrdata(tmp_path / "link.txt", time, v_outp=value / 2, v_outn=-value / 2)
    argv = [str(path), "--vector", "v(outp)", "--minus", "v(outn)",
            "--segment", f"start_ns=20,ui_ps={slow * 1e12},bits=200",
            "--segment", "start_ns=420,ui_ps=800,bits=254,order=7,origin_ns=400"]
    assert main(argv) == 0
    assert capsys.readouterr().out == "bit_errors = 1\nmargin_mv = 50.00\n"


@pytest.mark.parametrize("text, message", [
    ("start_ns=1,ui_ps=800", "missing bits"),
    ("start_ns=1,ui_ps=800,bits=x", "bits is not a number"),
    ("start_ns=1,ui=800,bits=10", "unknown key 'ui'"),
    ("start_ns=1,ui_ps=-800,bits=10", "must be positive"),
])
def test_bad_segment(text, message):
    with pytest.raises(ValueError, match=message):
        parse_segment(text, 7, 32)


def test_command_line_error(tmp_path, capsys):
    garbled = tmp_path / "bad.txt"
    garbled.write_text(" time v(a)\n 0 1\n 1e-9 x\n")
    assert main([str(garbled), "--vector", "v(a)", "--segment", "start_ns=0,ui_ps=800,bits=1"]) == 1
    assert "bad.txt:3: not a row of numbers" in capsys.readouterr().err
