from pathlib import Path

import numpy as np
import pytest

from clevo.waveform import WaveformError, differential, read_wrdata, resolve

CASES = Path(__file__).parent / "cases"


def test_reads_names_and_rows():
    waveform = read_wrdata(CASES / "good.txt")
    assert list(waveform) == ["time", "v(outp)", "v(outn)"]
    assert np.allclose(waveform["time"], [0, 1e-10, 2e-10])
    time, value = differential(CASES / "good.txt", "v(outp)", "v(outn)")
    assert np.allclose(value, [0.2, -0.2, -0.2])
    time, value = differential(CASES / "good.txt", "OUTN")  # case-insensitive, v() optional
    assert np.allclose(value, [-0.1, 0.1, 0.1])


@pytest.mark.parametrize("name, message", [
    ("missing.txt", r"missing\.txt: no such waveform file"),
    ("empty.txt", r"empty\.txt: empty waveform file"),
    ("header_only.txt", r"header_only\.txt: fewer than two rows"),
    ("garbled.txt", r"garbled\.txt:3: not a row of numbers"),
    ("wrong_columns.txt", r"wrong_columns\.txt:3: 2 columns, header has 3"),
    ("time_backwards.txt", r"time_backwards\.txt:4: time .* does not increase"),
])
def test_bad_files(name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / name)


def test_unknown_vector():
    with pytest.raises(WaveformError, match=r"no vector 'v\(out\)'"):
        differential(CASES / "good.txt", "v(out)")


def test_signoff_dir(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert resolve("good.txt") == CASES / "good.txt"
    assert resolve("/abs/file.txt") == Path("/abs/file.txt")
    monkeypatch.delenv("SIGNOFF_DIR")
    assert resolve("good.txt") == Path("good.txt")
