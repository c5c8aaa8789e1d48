import sys

import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "bench"))

import startup  # noqa: E402

SCHEMATIC = """* drawn core as the schematic gives it
.subckt ca_core sump sumn outp outn vdd vss
XM1 foldn inp tail vss sg13_hv_nmos w=160u l=0.8u ng=16 m=1
XM0 tail vbn vss vss sg13_hv_nmos w=72u l=2u ng=18 m=1
XMB3 vbn vbn vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1
.ends
"""

# the same tail after extraction: renumbered, one device a finger, one finger with drain and source swapped,
# and a parameter line continued
EXTRACTED = """.subckt ca_core sump sumn outp outn vdd vss
X0 foldn inp tail vss sg13_hv_nmos w=10u l=0.8u
X7 tail vbn vss vss sg13_hv_nmos w=4u l=2u
X8 vss vbn tail vss sg13_hv_nmos
+ w=4u l=2u
X9 tail vbn vss vss sg13_hv_nmos w=4u l=2u
C1 tail vss 1f
.ends
.subckt ota_fc inp inn vdd vss
XMT tail vbn vss vss sg13_hv_nmos w=8u l=2u ng=1 m=1
.ends
"""


def test_schematic_tail_is_the_one_device():
    assert startup.tail_fingers(SCHEMATIC, "ca_core") == [("xm0", "sg13_hv_nmos")]


def test_every_extracted_finger_is_found():
    found = startup.tail_fingers(EXTRACTED, "ca_core")
    assert [name for name, _ in found] == ["x7", "x8", "x9"]


def test_cells_are_kept_apart():
    assert startup.tail_fingers(EXTRACTED, "ota_fc") == [("xmt", "sg13_hv_nmos")]


def test_probes_follow_the_instance_path():
    saves, lets = startup.tail_vectors(EXTRACTED)
    assert "@n.xdut.xca.xcore.x8.nsg13_hv_nmos[ids]" in saves
    assert lets[0] == ("let tail_ca = abs(@n.xdut.xca.xcore.x7.nsg13_hv_nmos[ids]) + "
                       "abs(@n.xdut.xca.xcore.x8.nsg13_hv_nmos[ids]) + abs(@n.xdut.xca.xcore.x9.nsg13_hv_nmos[ids])")


def test_missing_cell_fails():
    with pytest.raises(SystemExit):
        startup.tail_fingers(SCHEMATIC, "ota_fc")


def test_cell_without_a_tail_fails():
    with pytest.raises(SystemExit):
        startup.tail_fingers(SCHEMATIC.replace("tail", "foot"), "ca_core")


def test_garbled_figure_fails():
    with pytest.raises(SystemExit):
        startup.figures("tail_ca_ua = 12.5\nbias_settle_us = nan(\n")
