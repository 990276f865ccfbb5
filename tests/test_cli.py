import os
import subprocess
import sys
import tomllib
import types

import pytest

import dhatura_sizer.mixer
from dhatura_sizer import cli
from project import ROOT


@pytest.fixture
def sized(monkeypatch):
    calls = []
    monkeypatch.setattr(cli, "run_size", lambda arguments: calls.append(arguments) or 0)
    return calls


@pytest.fixture
def mixer(monkeypatch):
    # A stand-in for dhatura_sizer.mixer.cli that records what it is handed.
    calls = []
    module = types.ModuleType("dhatura_sizer.mixer.cli")
    module.main = lambda argv: calls.append(list(argv)) or 3
    monkeypatch.setitem(sys.modules, "dhatura_sizer.mixer.cli", module)
    monkeypatch.setattr(dhatura_sizer.mixer, "cli", module, raising=False)
    return calls


# BLOCK NAMES

def test_lna_core_takes_its_options(sized, mixer, tmp_path):
    record = str(tmp_path / "record.toml")
    assert cli.main(["size", "lna_core", "--record", record, "--corner", "tt", "--corner", "ss_hot"]) == 0
    assert len(sized) == 1 and mixer == []
    assert sized[0].record == record
    assert sized[0].corner == ["tt", "ss_hot"]


def test_lna_core_defaults_to_the_committed_record(sized):
    assert cli.main(["size", "lna_core"]) == 0
    assert sized[0].record == str(ROOT / "design/lna_core.sizing.toml")
    assert sized[0].spec == str(ROOT / "signoff/lna.limits.toml")
    assert sized[0].corner is None


def test_mixer_core_gets_every_option_after_its_name(sized, mixer):
    assert cli.main(["size", "mixer_core", "--record", "mixer.toml", "--corner", "tt"]) == 3
    assert mixer == [["--record", "mixer.toml", "--corner", "tt"]]
    assert sized == []


def test_unknown_block_fails(sized, mixer, capsys):
    assert cli.main(["size", "nokit_core"]) != 0
    error = capsys.readouterr().err
    assert "nokit_core" in error and "lna_core" in error and "mixer_core" in error
    assert sized == [] and mixer == []


def test_unknown_block_fails_from_the_module(tmp_path):
    result = subprocess.run([sys.executable, "-m", "dhatura_sizer.cli", "size", "nokit_core", "--record",
                             str(tmp_path / "record.toml")], capture_output=True, text=True, cwd=ROOT,
                            env=dict(os.environ), timeout=60)
    assert result.returncode != 0
    assert "nokit_core" in result.stderr
    assert not (tmp_path / "record.toml").exists()


# GARBLED COMMAND LINES

@pytest.mark.parametrize("argv", [
    ["size"],
    ["size", "lna_core", "--bogus"],
    ["size", "lna_core", "--workers", "two"],
    ["compare", "--bogus"],
    ["characterise", "lna_core"],
])
def test_garbled_command_line_fails(sized, mixer, argv):
    with pytest.raises(SystemExit) as raised:
        cli.main(argv)
    assert raised.value.code != 0
    assert sized == [] and mixer == []


def test_console_script_is_the_module_main():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())
    assert project["project"]["scripts"]["dhatura-sizer"] == "dhatura_sizer.cli:main"
