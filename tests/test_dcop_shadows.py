import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "benches" / "dcop.sp"
TIA = ROOT / "ip" / "clevo_tia.spice"

# shadow in benches/dcop.sp and the device of ip/clevo_tia.spice that it copies
SHADOWS = {"xshadow_gain": "xgain", "xshadow_casc": "xcasc", "xshadow_load": "xload", "xshadow_bleed": "xbleed"}
SIZES = ("w", "l", "nf", "ad", "as", "pd", "ps")


def devices(text):
    """Model and sizes of each x line, by instance name; nf defaults to 1 as in the kit."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.lower().split()
        nodes = [word for word in words[1:] if "=" not in word]
        sizes = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        sizes.setdefault("nf", "1")
        found[words[0]] = {"model": nodes[-1], **{key: sizes.get(key) for key in SIZES}}
    return found


def same(first, second):
    if first is None or second is None:
        return first == second
    return float(first) == float(second)


def differences(bench, tia):
    """One line for each model or size of a shadow that differs from its device in the TIA."""
    shadows, real = devices(bench), devices(tia)
    found = []
    for shadow, device in SHADOWS.items():
        if shadow not in shadows or device not in real:
            found.append(f"{shadow}: no {shadow if shadow not in shadows else device} to compare")
            continue
        if shadows[shadow]["model"] != real[device]["model"]:
            found.append(f"{shadow}: {shadows[shadow]['model']}, {device} is {real[device]['model']}")
        for key in SIZES:
            if not same(shadows[shadow][key], real[device][key]):
                found.append(f"{shadow}: {key}={shadows[shadow][key]}, {device} has {key}={real[device][key]}")
    return found


def changed(text, instance, key, value):
    """text with one parameter of one instance line set to value."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.lower().startswith(instance + " "):
            lines[index], count = re.subn(rf"\b{key}=\S+", f"{key}={value}", line)
            assert count == 1
            return "\n".join(lines)
    raise AssertionError(f"no line {instance}")


def test_shadows_copy_the_tia():
    assert differences(BENCH.read_text(), TIA.read_text()) == []


def test_every_shadow_is_compared():
    shadows = {name for name in devices(BENCH.read_text()) if name.startswith("xshadow")}
    assert shadows == set(SHADOWS)


@pytest.mark.parametrize("shadow", sorted(SHADOWS))
@pytest.mark.parametrize("key", SIZES)
def test_changed_size_is_caught(shadow, key):
    bench = BENCH.read_text()
    size = devices(bench)[shadow][key]
    bench = changed(bench, shadow, key, f"{float(size) * 1.1:g}")
    assert differences(bench, TIA.read_text()) == [
        f"{shadow}: {key}={float(size) * 1.1:g}, {SHADOWS[shadow]} has {key}={devices(TIA.read_text())[SHADOWS[shadow]][key]}"]


def test_changed_tia_device_is_caught():
    tia = changed(TIA.read_text(), "xcasc", "w", "60")
    assert differences(BENCH.read_text(), tia) == ["xshadow_casc: w=48, xcasc has w=60"]


def test_changed_device_type_is_caught():
    bench = BENCH.read_text().replace("shadow_vdd sky130_fd_pr__pfet_01v8_lvt w=16", "shadow_vdd sky130_fd_pr__pfet_01v8 w=16")
    assert differences(bench, TIA.read_text()) == [
        "xshadow_load: sky130_fd_pr__pfet_01v8, xload is sky130_fd_pr__pfet_01v8_lvt"]


def test_missing_shadow_is_caught():
    bench = "\n".join(line for line in BENCH.read_text().splitlines() if not line.startswith("xshadow_bleed"))
    assert differences(bench, TIA.read_text()) == ["xshadow_bleed: no xshadow_bleed to compare"]
