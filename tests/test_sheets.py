import subprocess
import sys

import pytest

from project import ROOT, copy_project


# Each draw script runs from the root of a copy of the project and must leave no bytecode.
@pytest.mark.parametrize("block", ["lna_core", "mixer_core"])
def test_committed_sheets_are_the_ones_the_script_draws(block, tmp_path):
    project = copy_project(tmp_path / "project", names=("xschem",))
    for suffix in (".sch", ".sym"):
        (project / "xschem" / f"{block}{suffix}").unlink()
    result = subprocess.run([sys.executable, "-B", f"xschem/draw_{block}.py"], cwd=project,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    for suffix in (".sch", ".sym"):
        drawn = (project / "xschem" / f"{block}{suffix}").read_text()
        assert drawn == (ROOT / "xschem" / f"{block}{suffix}").read_text(), f"{block}{suffix} differs from its script's"
    assert not (project / "xschem" / "__pycache__").exists()
