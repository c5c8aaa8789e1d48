import subprocess
import sys
from collections import defaultdict

import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

SCRIPT = ROOT / "layout/merge_fingers.py"
CASE = (ROOT / "tests/cases/fingers.spice").read_text()


def cards(text):
    """Element lines with continuations joined, as word lists."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return [line.split() for line in lines]


def number(text):
    return merge_fingers.value(text, "test")


def mos(text):
    devices = []
    for words in cards(text):
        if words[0].startswith("X") and words[5].startswith("sg13_"):
            params = dict(word.split("=") for word in words[6:])
            devices.append({"nodes": words[1:5], "model": words[5],
                            **{key: number(params.get(key, "1")) for key in ("w", "l", "ng", "as", "ad", "ps", "pd")}})
    return devices


def nets(text):
    found = set()
    for words in cards(text):
        if words[0].lower() == ".subckt":
            found.update(words[2:])
        elif words[0][0] in "XC":
            found.update(words[1:5] if words[0].startswith("X") and len(words) > 5 and words[5].startswith("sg13_")
                         else words[1:3])
    return found


def by_terminal(devices):
    """Width by model, gate and bulk, and junction area and perimeter by net, summed over devices."""
    width, area, perimeter = defaultdict(float), defaultdict(float), defaultdict(float)
    for device in devices:
        drain, gate, source, bulk = device["nodes"]
        width[device["model"], gate, bulk, device["l"]] += device["w"]
        area[drain] += device["ad"]
        area[source] += device["as"]
        perimeter[drain] += device["pd"]
        perimeter[source] += device["ps"]
    return width, area, perimeter


@pytest.fixture
def merged():
    text, before, after = merge_fingers.merge(CASE)
    assert (before, after) == (9, 5)
    return text


def test_every_net_kept(merged):
    assert nets(merged) == nets(CASE)


def test_widths_and_junctions_kept(merged):
    before, after = by_terminal(mos(CASE)), by_terminal(mos(merged))
    for old, new in zip(before, after):
        assert new.keys() == old.keys()
        for key in old:
            assert new[key] == pytest.approx(old[key], rel=1e-9), key


def test_fingers_become_one_device(merged):
    pair = [device for device in mos(merged) if device["nodes"][1] == "in" and device["l"] == pytest.approx(0.5e-6)]
    assert len(pair) == 1
    assert pair[0]["w"] == pytest.approx(8e-6, rel=1e-9)
    assert pair[0]["ng"] == 4
    # flipped fingers give their source side to the merged drain
    assert pair[0]["nodes"][0] == "out"
    assert pair[0]["ad"] == pytest.approx(12e-12, rel=1e-9)
    assert pair[0]["as"] == pytest.approx(10e-12, rel=1e-9)
    assert pair[0]["pd"] == pytest.approx(28e-6, rel=1e-9)
    assert pair[0]["ps"] == pytest.approx(26e-6, rel=1e-9)


def test_series_and_other_lengths_stay_apart(merged):
    stack = [device["nodes"] for device in mos(merged) if device["nodes"][1] == "bias" and device["model"].endswith("nmos")]
    assert sorted(stack) == [["mid", "bias", "vss", "vss"], ["tail", "bias", "mid", "vss"]]
    long_pair = [device for device in mos(merged) if device["l"] == pytest.approx(1e-6) and device["nodes"][1] == "in"]
    assert len(long_pair) == 1 and long_pair[0]["w"] == pytest.approx(2e-6, rel=1e-9)


def test_every_capacitance_kept(merged):
    def capacitors(text):
        return sorted(" ".join(words) for words in cards(text) if words[0].startswith("C") or "cap_cmim" in words)

    assert capacitors(merged) == capacitors(CASE)


@pytest.mark.parametrize("change", [
    ("Cw3 out vss 4.5f", "L1 out vss 1n"),
    ("as=0.5p ps=3u w=1u l=2u pre_layout=0\nX5", "as=0.5p ps=3u w=1u pre_layout=0\nX5"),
    ("X7 vdd bias out vdd sg13_hv_pmos ad=1p", "X7 vdd bias out vdd sg13_hv_pmos ad=1q"),
    ("X7 vdd bias out vdd sg13_hv_pmos ad=1p", "X7 vdd bias out vdd sg13_hv_pmos ad=1p m=2"),
    ("X8 out bias vdd vdd", "X8 out bias vdd"),
    (".ends pair", ""),
])
def test_garbled_input_fails(change):
    old, new = change
    assert old in CASE
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(CASE.replace(old, new))


def test_command_fails_on_missing_or_bad_input(tmp_path):
    missing = subprocess.run([sys.executable, SCRIPT, tmp_path / "none.spice", tmp_path / "out.spice"],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.replace(".subckt pair", ".sub pair"))
    garbled = subprocess.run([sys.executable, SCRIPT, bad, tmp_path / "out.spice"], capture_output=True, text=True)
    assert garbled.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_merged_view(tmp_path):
    source = tmp_path / "pair.spice"
    source.write_text(CASE)
    subprocess.run([sys.executable, SCRIPT, source, tmp_path / "merged.spice"], check=True, capture_output=True)
    text = (tmp_path / "merged.spice").read_text()
    assert text.startswith("* fingers merged by layout/merge_fingers.py")
    assert len(mos(text)) == 5
