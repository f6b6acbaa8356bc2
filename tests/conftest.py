import subprocess
from pathlib import Path

import pytest

from iguana_ladder.build import build

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def extracted():
    """Build one test cell and return the netlist that sign-off's extraction writes for it."""
    def extract(cell: str) -> Path:
        build(ROOT / "build", [cell])
        netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
        netlist.unlink(missing_ok=True)
        subprocess.run(["signoff", "extract", "signoff/integrator.toml", cell], cwd=ROOT, check=True)
        assert netlist.is_file()
        return netlist
    return extract
