import numpy as np
import pytest

from clevo.peaking import active_inductance, normalized_bandwidth, normalized_gain, peaking_factor


def test_no_peaking_is_the_rc_pole():
    assert normalized_bandwidth(0) == pytest.approx(1.0, abs=1e-6)


def test_maximally_flat():
    # Cho and Lim, Table 1: m = 0.41 gives 1.72
    assert normalized_bandwidth(0.41) == pytest.approx(1.72, abs=0.01)


def test_largest_bandwidth():
    # Cho and Lim, Table 1: m = 0.71 gives 1.85, the largest
    best = normalized_bandwidth(0.71)
    assert best == pytest.approx(1.85, abs=0.01)
    assert best > normalized_bandwidth(0.6) and best > normalized_bandwidth(0.85)


def test_bandwidth_is_the_minus_3db_point():
    w = normalized_bandwidth(0.41)
    assert normalized_gain(w, 0.41) == pytest.approx(1 / np.sqrt(2), rel=1e-9)
    assert normalized_gain(0.9 * w, 0.41) > 1 / np.sqrt(2)


def test_peaking_factor():
    # m = L / (R^2 C): 20.5 nH, 500 ohm, 200 fF
    assert peaking_factor(r=500.0, l=20.5e-9, c=200e-15) == pytest.approx(0.41)
    assert peaking_factor(r=1e3, l=20.5e-9, c=200e-15) == pytest.approx(0.1025)


def test_active_inductance():
    # L = Rg Cgs / gm: 2 kohm, 50 fF, 4 mS
    assert active_inductance(rg=2e3, cgs=50e-15, gm=4e-3) == pytest.approx(25e-9)
    assert active_inductance(rg=2e3, cgs=50e-15, gm=8e-3) == pytest.approx(12.5e-9)


def test_bad_values():
    with pytest.raises(ValueError, match="gm must be positive"):
        active_inductance(1e3, 50e-15, 0)
    with pytest.raises(ValueError, match="must not be negative"):
        normalized_bandwidth(-0.1)
