import pytest

from clevo.worst import least, main


@pytest.mark.parametrize("order", [1, -1])
def test_least_sample_in_both_orders(tmp_path, order):
    rows = [("ss_hot sample 1", 0.91), ("ss_hot sample 2", 0.62), ("ss_hot sample 3", 0.88)][::order]
    spec = tmp_path / "spec"
    for where, _ in rows:
        (spec / "eye" / where.replace(" ", "_")).mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"eye_low,{where},{value},UI,schematic" for where, value in rows]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    assert least(tmp_path, "eye_low", "eye") == (spec / "eye" / "ss_hot_sample_2", "ss_hot sample 2", 0.62)


def test_no_values_or_folder(tmp_path, capsys):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\neye_low,ss_hot sample 1,0.9,UI,schematic\n")
    assert main([str(tmp_path), "eye_low", "--bench", "eye"]) == 1
    assert "no run folder for eye_low at ss_hot sample 1" in capsys.readouterr().err
    assert main([str(tmp_path), "offset_sigma", "--bench", "dcop"]) == 1
    assert "no values of row 'offset_sigma'" in capsys.readouterr().err
