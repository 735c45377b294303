from pathlib import Path

import pytest

from clevo.sizing import gain_device, main, peaking, range_resistors, res_high_po

CASES = Path(__file__).parent / "cases"


def test_res_high_po_law():
    # 345.8312 / 1.1548 + 325 * 1.247 / 0.999, worked by hand
    assert res_high_po(1, 1) == pytest.approx(705.15, abs=0.05)
    # a wider body at the same squares has a smaller head
    assert res_high_po(2, 2) == pytest.approx(345.8312 / 2.1548 + 325 * 2.247 / 1.999, rel=1e-12)


def test_res_high_po_rejects_narrow():
    with pytest.raises(ValueError, match="0.69"):
        res_high_po(0.35, 10)


def test_range_resistors_from_netlist():
    values = range_resistors(CASES / "tia_resistors.spice")
    low, high = values["rf"]
    assert low == pytest.approx(res_high_po(1, 2))
    assert high - low == pytest.approx(res_high_po(1, 5))
    low, high = values["rg"]
    assert low == pytest.approx(res_high_po(2, 10))
    assert high == pytest.approx(res_high_po(2, 10) + res_high_po(1, 1))


def test_missing_and_garbled_netlists(tmp_path):
    with pytest.raises(ValueError, match="no such netlist"):
        range_resistors(tmp_path / "absent.spice")
    with pytest.raises(ValueError, match="without a numeric w and l"):
        range_resistors(CASES / "tia_resistor_garbled.spice")
    partial = tmp_path / "partial.spice"
    partial.write_text("xrfa a b vss sky130_fd_pr__res_high_po w=1 l=2\n")
    with pytest.raises(ValueError, match="xrfb"):
        range_resistors(partial)


def test_peaking_known_answer():
    # rg cgs gm / c = 4000 * 50f * 2m / 400f = 1.0, and l = rg cgs / gm = 100 nh
    shaped = peaking(rg=4000, load_gm=2e-3, load_cgs=50e-15, gain_node=400e-15)
    assert shaped["l_nh"] == pytest.approx(100)
    assert shaped["m"] == pytest.approx(1.0)
    half = peaking(rg=2000, load_gm=2e-3, load_cgs=50e-15, gain_node=400e-15)
    assert half["m"] == pytest.approx(0.5)


def test_gain_device_from_tables():
    device = gain_device(1.2e-3, 15)
    assert device["gm"] == pytest.approx(18e-3)
    # a denser operating point needs less width for the same current
    assert gain_device(1.2e-3, 10)["width_um"] < device["width_um"]
    assert 20 < device["width_um"] < 400


def test_command_line(capsys):
    assert main([str(CASES / "tia_resistors.spice"), "--load-gm-ms", "2", "--load-cgs-ff", "50",
                 "--gain-node-ff", "400"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("| Range |")
    assert lines[2].startswith("| low |") and lines[3].startswith("| high |")
    assert main([str(CASES / "absent.spice"), "--load-gm-ms", "2", "--load-cgs-ff", "50",
                 "--gain-node-ff", "400"]) == 1
