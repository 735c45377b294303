import matplotlib.image
import numpy as np

from clevo.eyeplot import fold, main
from clevo.prbs import bits
from synthetic import nrz, write_wrdata

UI = 800e-12


def test_fold_places_crossings_at_half_ui():
    levels = np.where(bits(7, 160) > 0, 0.1, -0.1)
    time, value = nrz(levels, UI, 0.2 * UI, lambda k, up: 0.3, start=0.0)
    folded, values = fold(time, value, 8 * UI, UI, 127)
    crossing = np.isclose(values, 0.0)
    assert np.nanmax(folded) < 2 * UI
    assert np.all(np.isclose(np.mod(folded[crossing], UI), 0.5 * UI))


def test_png(tmp_path):
    levels = np.where(bits(7, 160) > 0, 0.1, -0.1)
    time, value = nrz(levels, UI, 0.2 * UI)
    path = write_wrdata(tmp_path / "tran.txt", time, v_outp=value / 2, v_outn=-value / 2)
    out = tmp_path / "doc" / "eye.png"
    assert main([str(path), "--vector", "v(outp)", "--minus", "v(outn)", "--ui-ps", "800",
                 "--start-ns", "8", "--uis", "127", "--out", str(out), "--title", "test"]) == 0
    assert matplotlib.image.imread(out).shape[:2] == (500, 800)


def test_error(tmp_path, capsys):
    assert main([str(tmp_path / "none.txt"), "--vector", "v(a)", "--ui-ps", "800",
                 "--start-ns", "0", "--uis", "10", "--out", str(tmp_path / "eye.png")]) == 1
    assert "no such waveform file" in capsys.readouterr().err
    assert not (tmp_path / "eye.png").exists()
