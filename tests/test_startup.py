import shutil
import subprocess
import sys

import numpy as np
import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "bench"))

import startup  # noqa: E402
from model import measure  # noqa: E402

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


# start-up waveforms with known figures, 1 ns apart over the whole run
STOP = startup.PHASES_START + startup.CYCLES * startup.PERIOD
TIME = np.linspace(0, STOP, int(round(STOP / 1e-9)) + 1)


def waves(late="p"):
    """vdd reaches 90 % at 5.5 us. Every tail is 100 uA from 12 us and 20 % low before, and late stays
    20 % low until 16 us, so its last sample outside 5 % is at 15.9 us. vcmi is 20 mV low until 9 us and 3 mV
    high after, with 5 mV more from 21.1 to 21.25 us, across the last end of phi_rst (21.198 us)."""
    vdd = np.interp(TIME, [0, 1e-6, 6e-6, STOP], [0, 0, 3.3, 3.3])
    tails = {name: np.where(TIME < 12e-6, 80e-6, 100e-6) for name in startup.AMPLIFIERS}
    tails[late] = np.where(TIME < 16e-6, 80e-6, 100e-6)
    vcmi = np.where(TIME < 9e-6, 1.23, 1.253) + np.where((TIME > 21.1e-6) & (TIME < 21.25e-6), 0.005, 0)
    return {"time": TIME, "v(vdd)": vdd, "v(vrail)": np.full_like(TIME, 2.5), "v(xdut.vcmi)": vcmi,
            "v(xdut.vcm)": np.full_like(TIME, 1.5), "i(vdd_src)": np.full_like(TIME, -1e-3),
            "i(vrail_src)": np.full_like(TIME, -1e-4), "i(vddd_src)": np.zeros_like(TIME),
            **{f"tail_{name}": wave for name, wave in tails.items()}}


def test_known_figures():
    values = startup.figures(waves(), 3.3, 2.5)
    assert values["bias_settle_us"] == pytest.approx(17.9 - 5.5, abs=0.01)
    assert values["tail_p_ua"] == pytest.approx(100)
    assert values["vcmi_settle_us"] == pytest.approx(9.2 - 5.5, abs=0.01)
    assert values["vcmi_error_mv"] == pytest.approx(8.0, abs=0.01)
    assert values["vcmi_ripple_mv"] == pytest.approx(5.0, abs=0.01)
    assert values["vcmi_mean_v"] == pytest.approx(1.253 + 0.005 * 0.15 / 2, abs=1e-5)
    assert values["power_mw"] == pytest.approx(3.3 + 0.25)


def test_slowest_tail_sets_the_settling_in_either_place():
    first = startup.figures(waves("ca"), 3.3, 2.5)["bias_settle_us"]
    last = startup.figures(waves("i"), 3.3, 2.5)["bias_settle_us"]
    assert first == last == pytest.approx(12.4, abs=0.01)


def test_vcmi_error_is_taken_either_side():
    high = waves()
    low = dict(high, **{"v(xdut.vcmi)": 2.5 - high["v(xdut.vcmi)"]})
    assert startup.figures(low, 3.3, 2.5)["vcmi_error_mv"] == pytest.approx(8.0, abs=0.01)


def test_settled_tails_count_from_the_first_sample():
    steady = dict(waves(), **{f"tail_{name}": np.full_like(TIME, 1e-4) for name in startup.AMPLIFIERS})
    assert startup.figures(steady, 3.3, 2.5)["bias_settle_us"] == 0


def test_worst_deviation_in_both_orders():
    small, large = [99.0, 100.0], [80.0, 100.0]
    assert list(startup.worst_deviation({"a": small, "b": large})) == pytest.approx([0.2, 0])
    assert list(startup.worst_deviation({"a": large, "b": small})) == pytest.approx([0.2, 0])


def test_settled_after_the_last_sample_outside():
    instants = np.array([1.0, 3.0, 5.0, 7.0])
    assert startup.settled_after(instants, [True, False, True, False], period=2.0) == 7.0
    assert startup.settled_after(instants, [False] * 4, period=2.0) == 1.0


def test_short_run_fails():
    cut = {name: wave[TIME < 20e-6] for name, wave in waves().items()}
    with pytest.raises(measure.WaveformError):
        startup.figures(cut, 3.3, 2.5)


def test_supply_that_never_rises_fails():
    flat = dict(waves(), **{"v(vdd)": np.zeros_like(TIME)})
    with pytest.raises(measure.WaveformError):
        startup.figures(flat, 3.3, 2.5)


def test_runs_join_at_the_handover():
    first = {"time": np.array([0.0, 1.0, 2.0, 3.0]), "x": np.array([0.0, 1.0, 2.0, 3.0])}
    second = {"time": np.array([0.0, 0.5, 1.0]), "x": np.array([2.0, 5.0, 6.0])}
    both = startup.joined(first, second, 2.0)
    assert list(both["time"]) == [0.0, 1.0, 2.0, 2.5, 3.0]
    assert list(both["x"]) == [0.0, 1.0, 2.0, 5.0, 6.0]


def state(count=120, value=1.0):
    traces = {"time": np.array([0.0, 1e-6, 2e-6])}
    traces.update({f"v(xdut.n{index})": np.array([0.0, 0.5, value]) for index in range(count)})
    traces.update({"v(vdd_s)": np.ones(3), "v(phi_fb)": np.ones(3), "v(xclk.fb_s)": np.ones(3),
                   "v(xdut.xm1.n#int)": np.ones(3), "i(vdd_src)": np.ones(3)})
    return traces


def test_state_sets_every_free_node_at_its_time():
    lines = startup.state_conditions(state(), 2e-6)
    assert len(lines) == 120
    assert lines[0] == ".ic v(xdut.n0)=1"
    assert not any(name in line for line in lines for name in ("vdd_s", "phi_", "xclk.", "#"))


def test_state_without_its_time_or_nodes_fails():
    with pytest.raises(measure.WaveformError):
        startup.state_conditions(state(), 1.5e-6)
    with pytest.raises(measure.WaveformError):
        startup.state_conditions(state(count=50), 2e-6)
    with pytest.raises(measure.WaveformError):
        startup.state_conditions(state(value=np.nan), 2e-6)


@pytest.fixture
def traces_raw(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(ROOT / "tests/cases/startup_traces.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "startup_traces.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path / "traces.raw"


def test_tail_traces_are_read_under_their_own_names(traces_raw):
    run = startup.read_run(traces_raw)
    assert run["tail_p"][-1] == pytest.approx(2.5 / 25e3 + 2.5 / 2e3 + 2.5 / 4e3)
    assert run["tail_i"][-1] == pytest.approx(1.2 / 12e3)
    assert run["v(xdut.vcmi)"][-1] == pytest.approx(1.25)


def test_truncated_run_fails(traces_raw):
    data = traces_raw.read_bytes()
    traces_raw.write_bytes(data[: len(data) - 1000])
    with pytest.raises(measure.WaveformError):
        startup.read_run(traces_raw)


def test_run_without_a_trace_fails(traces_raw, tmp_path):
    deck = (tmp_path / "startup_traces.sp").read_text().replace(" tail_i\n", "\n")
    (tmp_path / "startup_traces.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "startup_traces.sp"], cwd=tmp_path, capture_output=True)
    with pytest.raises(measure.WaveformError):
        startup.read_run(traces_raw)


def test_clean_log_passes(tmp_path):
    startup.check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", tmp_path)


@pytest.mark.parametrize("line", ["Note: Transient op started", "Warning : IC on non-existent node xdut.nope, ignored"])
def test_fallback_or_lost_state_fails(tmp_path, line):
    with pytest.raises(SystemExit):
        startup.check_log(f"Note: Starting dynamic gmin stepping\n{line}\n", tmp_path)
