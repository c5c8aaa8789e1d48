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
    assert [words[0] for words in instances] == ["xamp", "xnet"]
    for words in instances:
        assert len(words) - 2 == len(ports(words[-1])), " ".join(words)


@pytest.mark.parametrize("stage, phase, mode", LOOPS)
def test_latch_states_follow_the_phase(stage, phase, mode):
    deck = stability.stage_deck(stage, phase, mode)
    nodeset = next(line for line in deck.splitlines() if line.startswith(".nodeset"))
    # in transfer phi_tr has set tr; in auto-zero phi_fb has cleared it
    assert ("v(xnet.tr)={1*vdd}" in nodeset) == (phase == "tr")
    assert ("v(xnet.trb)={0*vdd}" in nodeset) == (phase == "tr")
    # only the P network holds the lead toggle, whose slave a source holds and whose master starts from it
    assert ("vhold_q xnet.q 0 {0*vdd}" in deck) == (stage == "p")
    assert ("vhold_qb xnet.qb 0 {1*vdd}" in deck) == (stage == "p")
    assert ("v(xnet.m)={1*vdd}" in nodeset) == (stage == "p")


def test_dm_and_cm_break_different_loops():
    dm = stability.stage_deck("p", "az", "dm")
    cm = stability.stage_deck("p", "az", "cm")
    assert "-(v(sn) - v(sp))/(v(gp) - v(gn))" in dm and "-v(cms)/v(cmg)" not in dm
    assert "-v(cms)/v(cmg)" in cm and "cic injc cmg 1" in cm
