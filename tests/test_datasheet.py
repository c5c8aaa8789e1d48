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
