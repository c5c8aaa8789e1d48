import sys

import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "bench"))

import recovery  # noqa: E402

CLEAN = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
FALLBACK = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"


def runs(folder, above, below):
    (folder / "bias.log").write_text(CLEAN)
    for name, text in (("above", above), ("below", below)):
        (folder / name).mkdir()
        (folder / name / "chunk0.log").write_text(text)
    return folder


def test_clean_runs_pass(tmp_path):
    assert recovery.fallback_logs(runs(tmp_path, CLEAN, CLEAN)) == []


@pytest.mark.parametrize("above, below", [(FALLBACK, CLEAN), (CLEAN, FALLBACK)])
def test_fallback_in_either_run_is_found(tmp_path, above, below):
    found = recovery.fallback_logs(runs(tmp_path, above, below))
    assert [path.parent.name for path in found] == ["above" if above is FALLBACK else "below"]


def test_missing_logs_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        recovery.fallback_logs(tmp_path)
