import numpy as np
import pytest

from clevo.transferplot import curves, main


def write_transfer(folder, name, mean_ua, drop_ohm):
    current = np.linspace(0, 2 * mean_ua * 1e-6, 26)
    output = 0.69 - drop_ohm * current
    time = np.linspace(0, 2e-6, 26)
    rows = "\n".join(f" {s:.8e} {i:.8e} {v:.8e}" for s, i, v in zip(time, current, output))
    (folder / f"transfer_{name}_{mean_ua}u.txt").write_text(" time swept out\n" + rows + "\n")


def test_curves_by_range_and_mean(tmp_path):
    write_transfer(tmp_path, "high", 1000, 60.0)
    write_transfer(tmp_path, "high", 50, 1500.0)
    write_transfer(tmp_path, "low", 50, 900.0)
    found = curves(tmp_path)
    assert [mean for mean, _, _ in found["high"]] == [50, 1000]
    mean, current, output = found["high"][1]
    assert current[-1] == pytest.approx(2e-3)
    assert output[-1] == pytest.approx(0.69 - 60.0 * 2e-3)
    assert output[-1] < output[0]


def test_plot_written(tmp_path):
    write_transfer(tmp_path, "high", 100, 1200.0)
    write_transfer(tmp_path, "low", 100, 800.0)
    out = tmp_path / "transfer.png"
    assert main([str(tmp_path), "--out", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_and_garbled_inputs(tmp_path, capsys):
    out = tmp_path / "transfer.png"
    assert main([str(tmp_path / "absent"), "--out", str(out)]) == 1
    assert "no such folder" in capsys.readouterr().err
    write_transfer(tmp_path, "high", 100, 1200.0)
    assert main([str(tmp_path), "--out", str(out)]) == 1
    assert "no transfer_low_*u.txt" in capsys.readouterr().err
    (tmp_path / "transfer_low_100u.txt").write_text(" time swept out\n 0 0 0.69\n 1e-6 1e-5 high\n")
    assert main([str(tmp_path), "--out", str(out)]) == 1
    assert "not a row of numbers" in capsys.readouterr().err
    (tmp_path / "transfer_low_100u.txt").write_text(" time swept level\n 0 0 0.69\n 1e-6 1e-5 0.68\n")
    assert main([str(tmp_path), "--out", str(out)]) == 1
    assert "no vector 'out'" in capsys.readouterr().err
    assert not out.exists()
