import shutil
from pathlib import Path

import pytest

from clevo.datasheet import netlist, read_config, typical
from clevo.datasheet import main as datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"
PROJECT = Path(__file__).parents[1]


def project(tmp_path):
    shutil.copytree(CASES / "good", tmp_path / "good")
    return tmp_path / "good"


def run(root):
    return datasheet([str(root / "datasheet.md"), "--root", str(root),
                      "--channel", str(root / "run" / "chan"), "--channel-config", "signoff/chan.toml",
                      "--run", "signoff run signoff/chan.toml, test case",
                      "--front", str(root / "run" / "front"), "--front-config", "signoff/front.toml",
                      "--front-run", "signoff run signoff/front.toml, test case"])


def test_good_case(tmp_path):
    root = project(tmp_path)
    assert run(root) == 0
    assert (root / "datasheet.md").read_text() == (CASES / "expected.md").read_text()

    # a second pass over its own output changes nothing
    assert run(root) == 0
    assert (root / "datasheet.md").read_text() == (CASES / "expected.md").read_text()


@pytest.mark.parametrize("case, target, message", [
    (None, "run/chan/spec/values.csv", "no such values file"),
    ("garbled_values.csv", "run/chan/spec/values.csv", "'62.O' is not a number"),
    ("no_header_table.md", "run/front/spec/table.md", "first line is not the header"),
    ("no_marker_datasheet.md", "datasheet.md", "clevo.datasheet: budgets -->"),
    ("no_checks_report.json", "run/front/report.json", "not a sign-off report with checks"),
    (None, "run/front/report.json", "no such report file"),
])
def test_bad_input_fails(tmp_path, capsys, case, target, message):
    root = project(tmp_path)
    if case is None:
        (root / target).unlink()
    else:
        shutil.copy(CASES / case, root / target)
    before = (root / "datasheet.md").read_text()

    assert run(root) == 1
    error = capsys.readouterr().err
    assert error.startswith("clevo.datasheet: ") and message in error
    assert (root / "datasheet.md").read_text() == before


def test_run_must_be_named(tmp_path, capsys):
    root = project(tmp_path)
    assert datasheet([str(root / "datasheet.md"), "--root", str(root),
                      "--channel", str(root / "run" / "chan"), "--channel-config", "signoff/chan.toml", "--run", " ",
                      "--front", str(root / "run" / "front"), "--front-config", "signoff/front.toml",
                      "--front-run", "signoff run signoff/front.toml, test case"]) == 1
    assert "--run must name the sign-off run" in capsys.readouterr().err


def test_row_of_no_spec_fails(tmp_path, capsys):
    root = project(tmp_path)
    with open(root / "run" / "chan" / "spec" / "values.csv", "a") as values:
        values.write("gain_typo,tt,61.5,dBohm,schematic\n")
    assert run(root) == 1
    assert "'gain_typo' is no [[spec]]" in capsys.readouterr().err


def test_netlists_of_the_channel():
    config = read_config("signoff/clevo.toml", PROJECT)
    channel = ("extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer, clevo_bias "
               "and clevo_dcoc")
    for bench in ("ac", "loop", "noise", "eye", "overload", "link", "powerup", "dcop", "supply", "psrr", "range",
                  "range_mismatch"):
        assert netlist(bench, config) == channel
    # the block benches hold a front end or a limiting amplifier for their drive levels
    forward = "extracted clevo_front (C only) with schematic clevo_postamp, clevo_limamp, clevo_buffer and clevo_bias"
    for bench in ("postamp", "limamp"):
        assert netlist(bench, config) == forward
    assert netlist("buffer", config) == "schematic clevo_limamp, clevo_buffer and clevo_bias"
    assert netlist("model", config) == "Verilog-A model against the transistors"


def test_typical():
    assert typical([("ss_hot", 1.0), ("tt", 2.5), ("ff_cold", 3.0)]) == "2.5"
    assert typical([("tt temp=85", 94.8206)]) == "94.821 (temp=85)"
    assert typical([("tt sample 2", 0.97), ("tt sample 1", 0.85), ("ss_hot sample 1", 0.5)]) == "0.85 to 0.97 (2 samples)"
    assert typical([("tt sample 1", 0.85), ("tt sample 2", 0.97)]) == "0.85 to 0.97 (2 samples)"
    assert typical([("ss_cold", 140.2)]) == "not at tt"
    assert typical([]) == "not measured"
