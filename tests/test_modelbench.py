import pytest

from clevo.modelbench import BenchError, run_deck


def test_an_unfilled_placeholder_fails_before_ngspice(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include $SIGNOFF_HEADER\n.control\necho \"x = $&x\"\n.endc\n.end\n")
    with pytest.raises(BenchError, match=r"\$SIGNOFF_HEADER"):
        run_deck(template, {}, tmp_path, "run")
    assert not (tmp_path / "run.log").exists()


def test_ngspice_references_are_not_placeholders(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\nr1 a 0 $VALUE\nv1 a 0 1\n.control\nop\nlet x = v(a)\necho \"x = $&x\"\n.endc\n.end\n")
    run_deck(template, {"VALUE": "1k"}, tmp_path, "run")
    assert "x = 1" in (tmp_path / "run.log").read_text()
