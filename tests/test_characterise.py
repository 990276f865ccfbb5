import os
import shutil
import subprocess
import sys

import pytest

from dhatura_sizer import characterise, cli, ngspice
from project import ROOT

CORNERS = ["tt", "ss_hot", "ff_cold", "ff_hot"]


# RUNS AND CACHE

def test_four_corners_start_four_runs_then_none(tmp_path):
    before = ngspice.started()
    results = characterise.characterise(CORNERS, tmp_path, 2.0)
    assert ngspice.started() - before == 4
    assert sorted(results) == sorted(CORNERS)
    assert {result["process"] for result in results.values()} == {"tt", "ss", "ff"}
    again = characterise.characterise(CORNERS, tmp_path, 2.0)
    assert ngspice.started() - before == 4
    assert again == results


def test_changed_sweep_is_run_again(tmp_path):
    characterise.characterise(["tt"], tmp_path, 2.0)
    before = ngspice.started()
    sweep = dict(characterise.SWEEP, vds_step=0.1)
    characterise.corner_run("tt", ngspice.corners()["tt"], tmp_path, 2.0, sweep)
    assert ngspice.started() - before == 1


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no corner nominal"):
        characterise.characterise(["nominal"], tmp_path, 2.0)


# KITS AND TOOLS

def limits_with_kit(tmp_path, kit):
    text = (ROOT / "signoff/lna.limits.toml").read_text().replace('kit = "ihp-sg13g2"', f'kit = "{kit}"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        ngspice.corners(limits_with_kit(tmp_path, "nokit"))
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        ngspice.models_dir("nokit")


def test_missing_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.SimulationError, match="PDK_ROOT is not set"):
        characterise.characterise(["tt"], tmp_path, 2.0)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    with pytest.raises(ngspice.SimulationError, match="holds no ihp-sg13g2"):
        characterise.characterise(["tt"], tmp_path, 2.0)


def test_missing_model_file_fails(monkeypatch, tmp_path):
    kit = tmp_path / "pdk/ihp-sg13g2/libs.tech/ngspice"
    (kit / "models").mkdir(parents=True)
    shutil.copytree(ngspice.models_dir() / "osdi", kit / "osdi")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(ngspice.SimulationError, match="cornerMOSlv.lib is missing"):
        characterise.characterise(["tt"], tmp_path / "runs", 2.0)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="ngspice is not on PATH"):
        characterise.characterise(["tt"], tmp_path, 2.0)


def test_command_line_fails_on_unknown_kit(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "dhatura_sizer.cli", "characterise", "--limits", str(limits_with_kit(tmp_path, "nokit")),
         "--folder", str(tmp_path / "runs")],
        capture_output=True, text=True, cwd=ROOT, env=dict(os.environ),
    )
    assert result.returncode != 0
    assert "nokit" in result.stderr


def test_command_line_prints_every_corner(tmp_path, capsys):
    assert cli.main(["characterise", "--folder", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines[2:2 + len(CORNERS)]] == CORNERS
    assert "gamma/alpha" in lines[1]
    assert all(line.startswith("Eq. 38 fit at ") for line in lines[2 + len(CORNERS):])


# BROKEN OUTPUT

GRID = " v-sweep vgs vds id\n 0.3 0.3 0.1 1e-8\n 0.31 0.31 0.1 2e-8\n"


def test_table_reads_wrdata(tmp_path):
    path = tmp_path / "grid.txt"
    path.write_text(GRID)
    columns = ngspice.table(path, ("vgs", "vds", "id"), rows=2)
    assert list(columns["id"]) == [1e-8, 2e-8]


@pytest.mark.parametrize("text, message", [
    (GRID.rsplit("\n", 2)[0] + "\n", "1 rows, 2 expected"),
    (GRID + " 0.32 0.32 0.1\n", "3 values for 4 columns"),
    (GRID.replace("2e-8", "2e-8x"), "unparsed"),
    (GRID.replace(" id\n", " ib\n"), "no column id"),
    ("", "empty"),
])
def test_table_refuses_broken_output(tmp_path, text, message):
    path = tmp_path / "grid.txt"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.table(path, ("vgs", "vds", "id"), rows=2)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="cannot read"):
        ngspice.table(tmp_path / "none.txt", ("id",))


def test_failed_run_fails(tmp_path):
    deck = "broken deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nnosuchcommand\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path)


def test_truncated_figure_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="unparsed"):
        ngspice.figures("op_ids = 8.75e-0x\n", tmp_path)
    with pytest.raises(ngspice.SimulationError, match="op_gm"):
        ngspice.figures("op_ids = 8.75e-05\n", tmp_path, expect=("op_ids", "op_gm"))
