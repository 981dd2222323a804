import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))


@pytest.fixture(scope="session")
def built():
    """The library as `make` built it; the check target depends on it."""
    gds = BUILD / "gds" / "rift12t.gds"
    if not gds.is_file():
        pytest.fail(f"{gds}: missing; run make first")
    return BUILD


@pytest.fixture(scope="session")
def signoff(built):
    """One sign-off run over every cell, shared by the per-cell tests."""
    proc = subprocess.run([sys.executable, "-m", "rift.checks.signoff", "--build", str(built)],
                          cwd=ROOT, capture_output=True, text=True)
    print(proc.stdout)
    results = built / "signoff" / "results.json"
    if not results.is_file():
        pytest.fail(f"sign-off wrote no results: {proc.stderr.strip()[-500:]}")
    data = json.loads(results.read_text())
    return {c["cell"]: c for c in data["cells"]}, data["abutment_array"]
