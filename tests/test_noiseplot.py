import matplotlib.image
import numpy as np

from clevo.noiseplot import density, main


def write_noise(path, level):
    frequency = np.logspace(6, 8.7, 30)
    value = level * np.sqrt(1 + (frequency / 2e8) ** 2)
    lines = [" frequency         noise1.inoise_spectrum"]
    lines += [f" {f:.10e}  {v:.10e} " for f, v in zip(frequency, value)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_density_reads_both_columns(tmp_path):
    frequency, value = density(write_noise(tmp_path / "noise_in.txt", 4e-12))
    assert frequency[0] == 1e6 and len(frequency) == 30
    assert value[0] == np.float64(f"{4e-12 * np.sqrt(1 + (1e6 / 2e8) ** 2):.10e}")
    assert value[-1] > 2 * value[0]


def test_png(tmp_path):
    typical = write_noise(tmp_path / "tt.txt", 4e-12)
    worst = write_noise(tmp_path / "ff.txt", 5e-12)
    out = tmp_path / "noise.png"
    assert main([str(typical), str(worst), "--label", "tt", "--label", "ff_cold", "--out", str(out)]) == 0
    assert matplotlib.image.imread(out).shape[:2] == (500, 800)


def test_missing_and_garbled_inputs(tmp_path, capsys):
    out = tmp_path / "noise.png"
    assert main([str(tmp_path / "absent.txt"), "--label", "tt", "--out", str(out)]) == 1
    assert "no such waveform file" in capsys.readouterr().err
    (tmp_path / "garbled.txt").write_text(" frequency noise1.inoise_spectrum\n 1e6 4e-12\n 2e6 four\n")
    assert main([str(tmp_path / "garbled.txt"), "--label", "tt", "--out", str(out)]) == 1
    assert "not a row of numbers" in capsys.readouterr().err
    (tmp_path / "backwards.txt").write_text(" frequency noise1.inoise_spectrum\n 2e6 4e-12\n 1e6 4e-12\n")
    assert main([str(tmp_path / "backwards.txt"), "--label", "tt", "--out", str(out)]) == 1
    assert "does not increase" in capsys.readouterr().err
    write_noise(tmp_path / "tt.txt", 4e-12)
    assert main([str(tmp_path / "tt.txt"), "--out", str(out)]) == 1
    assert "one --label per file" in capsys.readouterr().err
    assert not out.exists()
