import numpy as np
import pytest

from clevo import acquisition
from clevo.acquisition import AcquisitionError, judge, read_raw
from synthetic import nrz

UI = 0.8e-9
HALF_EYE = 5e-3


def record(drift, windows=24):
    """A limited output and a tia difference whose threshold drifts by drift(t) against a +-5 mV eye."""
    count = windows * acquisition.WINDOW
    ones = acquisition.PATTERN[np.arange(count) % len(acquisition.PATTERN)] > 0
    centre = (np.arange(count) + 0.5) * UI
    tia_levels = np.where(ones, -HALF_EYE, HALF_EYE) + drift(centre)
    grid = np.arange(0, count * UI, UI / 4)
    tia = np.interp(grid, *nrz(tia_levels, UI, 0.2 * UI))
    output = np.interp(grid, *nrz(np.where(tia_levels < 0, 0.25, -0.25), UI, 0.2 * UI))
    return grid, output, tia, count * UI


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_acquisition_when_the_threshold_enters_the_central_half(sign):
    # the threshold sits 1.5 half-eyes off and reaches half a half-eye two thirds of the way
    def drift(t):
        return sign * 1.5 * HALF_EYE * np.clip(1 - t / stop, 0, None)

    stop = 16 * acquisition.WINDOW * UI
    time, output, tia, _ = record(drift)
    result = judge(time, output, tia, 0.0, 1 / UI, 0.25)
    window = acquisition.WINDOW * UI
    expected = np.ceil(stop * 2 / 3 / window) * window
    assert result["acquisition"] == pytest.approx(expected, abs=window * 1.01)
    assert result["errors"] == 0
    assert result["place"] == pytest.approx(0.5, abs=0.01)
    # bits are right from a third of the way, well before the threshold reaches the central half
    assert result["null"] < result["acquisition"]


def test_a_threshold_outside_the_central_half_is_not_acquired():
    time, output, tia, _ = record(lambda t: np.full_like(t, 0.6 * HALF_EYE))
    result = judge(time, output, tia, 0.0, 1 / UI, 0.25)
    assert result["acquisition"] is None
    assert result["errors"] == 0
    assert result["place"] == pytest.approx(0.2, abs=0.01)


def test_a_short_record_fails():
    time, output, tia, _ = record(lambda t: np.zeros_like(t), windows=1)
    with pytest.raises(AcquisitionError, match="too short"):
        judge(time, output, tia, 0.0, 1 / UI, 0.25)


def write_raw(path, names, table, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_raw_file_is_read(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-9, 5), np.arange(5.0), -np.arange(5.0)])
    write_raw(tmp_path / "a.raw", ["time", "v(outp)", "v(outn)"], table)
    vectors = read_raw(tmp_path / "a.raw")
    assert list(vectors) == ["time", "v(outp)", "v(outn)"]
    assert vectors["v(outn)"][3] == -3.0


def test_truncated_or_missing_raw_file_fails(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-9, 5), np.arange(5.0)])
    write_raw(tmp_path / "a.raw", ["time", "v(outp)"], table, points=6)
    with pytest.raises(AcquisitionError, match="not 2 vectors of 6 points"):
        read_raw(tmp_path / "a.raw")
    (tmp_path / "b.raw").write_text("Title: text\nValues:\n0 0\n")
    with pytest.raises(AcquisitionError, match="not a binary raw file"):
        read_raw(tmp_path / "b.raw")
    with pytest.raises(AcquisitionError, match="No such file"):
        read_raw(tmp_path / "c.raw")
