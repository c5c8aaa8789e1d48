import os
import subprocess
import sys

import pytest
from conftest import ROOT

COMMAND_BENCHES = ["loop", "model", "recovery", "startup", "stability", "blocks", "cmp_weight"]


@pytest.mark.parametrize("bench", COMMAND_BENCHES)
def test_command_bench_loads_and_asks_for_its_corner(bench):
    # every module loads (no circular import between the benches) and stops at the missing corner
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "bench" / f"{bench}.py")], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr, result.stderr
    assert "is not set" in result.stderr
