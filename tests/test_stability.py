import sys

import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "bench"))

import stability  # noqa: E402


def ports(cell):
    """The port list of a leaf as xschem netlists it (make netlists)."""
    path = ROOT / "build/xschem" / f"{cell}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make netlists")
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    pytest.fail(f"no .subckt {cell} in {path}")


LOOPS = [(stage, phase, mode) for stage in stability.NETWORKS for phase in ("az", "tr") for mode in ("dm", "cm")]


@pytest.mark.parametrize("stage, phase, mode", LOOPS)
def test_every_instance_has_its_cells_ports(stage, phase, mode):
    deck = stability.stage_deck(stage, phase, mode)
    instances = [line.split() for line in deck.splitlines() if line.startswith("x")]
    assert [words[0] for words in instances] == (["xamp", "xpos", "xneg"] if stage == "p" else ["xamp", "xnet"])
    for words in instances:
        assert len(words) - 2 == len(ports(words[-1])), " ".join(words)


@pytest.mark.parametrize("stage, phase, mode", LOOPS)
def test_phase_pins_follow_the_phase(stage, phase, mode):
    deck = stability.stage_deck(stage, phase, mode)
    for line in deck.splitlines():
        words = line.split()
        if words and words[-1] in ("p_half", "i_network"):
            pins = dict(zip(ports(words[-1]), words[1:-1]))
            # in transfer tr is set and az released; in auto-zero the reverse; sampling open in both
            assert (pins["tr"], pins["trb"], pins["az"]) == (("hi", "0", "0") if phase == "tr" else ("0", "hi", "hi"))
            assert (pins["snsd"], pins["snsdb"]) == ("0", "hi")
            if stage == "p":
                assert (pins["q"], pins["qb"]) == ("q", "qb")
    # only the P network holds the lead toggle, which sources hold with lead capacitor A sampling
    assert ("vq q 0 {0*vdd}" in deck) == (stage == "p")
    assert ("vqb qb 0 {1*vdd}" in deck) == (stage == "p")


def test_dm_and_cm_break_different_loops():
    dm = stability.stage_deck("p", "az", "dm")
    cm = stability.stage_deck("p", "az", "cm")
    assert "-(v(sn) - v(sp))/(v(gp) - v(gn))" in dm and "-v(cms)/v(cmg)" not in dm
    assert "-v(cms)/v(cmg)" in cm and "cic injc cmg 1" in cm
