import numpy as np
import pytest

from clevo.ztplot import curve, main


def write_zt(path, zt0, corner_hz):
    frequency = np.logspace(6, 10, 41)
    zt = zt0 - 10 * np.log10(1 + (frequency / corner_hz) ** 2)
    rows = "\n".join(f" {f:.8e} {z:.8e}" for f, z in zip(frequency, zt))
    path.write_text(" frequency zt\n" + rows + "\n")


def test_curve_reads_both_columns(tmp_path):
    write_zt(tmp_path / "zt_high.txt", 68.0, 700e6)
    frequency, zt = curve(tmp_path / "zt_high.txt")
    assert frequency[0] == 1e6 and frequency[-1] == 1e10
    assert zt[0] == pytest.approx(68.0 - 10 * np.log10(1 + (1e6 / 700e6) ** 2), abs=1e-7)
    assert zt[-1] < zt[0] - 20


def test_plot_written(tmp_path):
    write_zt(tmp_path / "zt_high.txt", 68.0, 700e6)
    write_zt(tmp_path / "zt_low.txt", 60.0, 1.4e9)
    out = tmp_path / "zt.png"
    assert main([str(tmp_path / "zt_high.txt"), str(tmp_path / "zt_low.txt"), "--out", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_and_garbled_inputs(tmp_path, capsys):
    write_zt(tmp_path / "zt_high.txt", 68.0, 700e6)
    out = tmp_path / "zt.png"
    assert main([str(tmp_path / "zt_high.txt"), str(tmp_path / "absent.txt"), "--out", str(out)]) == 1
    assert "no such waveform file" in capsys.readouterr().err
    (tmp_path / "zt_low.txt").write_text(" frequency zt\n 1e6 60\n 1e7 sixty\n")
    assert main([str(tmp_path / "zt_high.txt"), str(tmp_path / "zt_low.txt"), "--out", str(out)]) == 1
    assert "not a row of numbers" in capsys.readouterr().err
    (tmp_path / "zt_low.txt").write_text(" frequency gain\n 1e6 60\n 1e7 59\n")
    assert main([str(tmp_path / "zt_high.txt"), str(tmp_path / "zt_low.txt"), "--out", str(out)]) == 1
    assert "no vector 'zt'" in capsys.readouterr().err
    assert not out.exists()
