import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

PERIOD = 2e-6
DECISION = 1945e-9
EDGE = 1e-9
HIGH = 1.2


def pwl(name, node, points):
    body = "\n".join(f"+ {time:.12e} {value:.9e}" for time, value in points)
    return f"{name} {node} 0 pwl(\n{body}\n+ )\n"


def bit_points(bits):
    """Bit k is decided at k PERIOD + DECISION; before the first decision bs holds the opposite level."""
    level = 0.0 if bits[0] else HIGH
    points = [(0.0, level)]
    for index, bit in enumerate(bits):
        new = HIGH if bit else 0.0
        edge = index * PERIOD + DECISION
        points += [(edge, level), (edge + EDGE, new)]
        level = new
    points.append((len(bits) * PERIOD + 2e-6, level))
    return points


@pytest.fixture
def simulate_bits(tmp_path):
    """Run the known-bitstream deck on a pattern; returns the raw file's path."""

    def run(bits, displacement_points):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not installed")
        sources = pwl("vbs", "bs", bit_points(bits)) + pwl("vx", "x", displacement_points)
        (tmp_path / "sources.inc").write_text(sources)
        shutil.copy(ROOT / "tests/cases/bitstream.sp", tmp_path / "bitstream.sp")
        result = subprocess.run(["ngspice", "-b", "bitstream.sp"], cwd=tmp_path, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        return tmp_path / "bits.raw"

    return run


@pytest.fixture
def pattern():
    # 21 ones in 32, no symmetry that would hide a shift or an inversion
    return np.array([int(c) for c in "11011010111011001101110101101101"], dtype=bool)
