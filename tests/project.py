import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def copy_project(destination, names=("Makefile", "src", "design", "models", "netlist", "xschem", "layout")):
    destination.mkdir(parents=True, exist_ok=True)
    for name in names:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, destination / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, destination / name)
    return destination


def make(project, home, *arguments):
    # HOME is empty, as in CI
    home.mkdir(exist_ok=True)
    environment = dict(os.environ, HOME=str(home))
    return subprocess.run(
        ["make", "--no-print-directory", *arguments],
        cwd=project, env=environment, capture_output=True, text=True, timeout=600,
    )
