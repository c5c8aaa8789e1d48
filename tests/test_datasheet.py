import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load():
    spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_every_row_has_a_label():
    datasheet = load()
    _, specs = datasheet.load_configuration()
    assert specs
    assert [spec["name"] for _, spec in specs if spec["name"] not in datasheet.LABELS] == []


def test_a_missing_run_fails(tmp_path):
    datasheet = load()
    with pytest.raises(SystemExit):
        datasheet.read_values(tmp_path)
    with pytest.raises(SystemExit):
        datasheet.read_figures(tmp_path, "model", "tt")


def test_limit_text():
    datasheet = load()
    assert datasheet.limit_text({"min": 0.637, "max": 0.6966}) == "0.637 to 0.6966"
    assert datasheet.limit_text({"max": 150, "stretch": True}) == "at most 150 (stretch)"
    assert datasheet.limit_text({}) == "reported"


@pytest.mark.parametrize("header, expected", [
    ("* ca_core, extracted by Magic", "schematic, extracted core"),
    ("* ca_core, extracted by the project", "schematic, extracted core"),
    ("* ca_core", "schematic"),
])
def test_view_names_the_core(tmp_path, header, expected):
    datasheet = load()
    for corner in ("tt", "slow_hot"):
        folder = tmp_path / "donforcebalance" / "spec" / "settle" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(f"* The cells of bench settle\n{header}\n.subckt ca_core a b\n.ends\n")
    spec = {"figure": "settle.settling_ns"}
    assert datasheet.view(tmp_path, "donforcebalance", spec, ["tt", "slow_hot"]) == expected
