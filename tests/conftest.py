"""Shared test fixtures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "tests" / "cases"))

from make_cases import write_raw as write_plots  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def write_raw(path, columns, plotname="constants", points=None):
    """Write one real plot as a binary raw file and return its path.

    columns maps each name to its values, or to (kind, values) where the
    reader checks the kind. points, when given, is the count that the
    header claims.
    """
    path.parent.mkdir(parents=True, exist_ok=True)
    plot = [(name, *(value if isinstance(value, tuple)
                     else ("notype", value)))
            for name, value in columns.items()]
    write_plots(path, path.stem, [(plotname, plot)], claimed=points)
    return path


def generate(script, timeout):
    """Run one generator of tests/cases and fail the session if it fails."""
    generator = ROOT / "tests" / "cases" / script
    result = subprocess.run([sys.executable, str(generator)],
                            capture_output=True, text=True, timeout=timeout)
    print(result.stdout, end="")
    if result.returncode != 0:
        pytest.fail(f"{script} failed:\n{result.stdout}{result.stderr}")
    return ROOT / "tests" / "cases" / "generated"


@pytest.fixture(scope="session")
def cases():
    """Folder of records that make_cases.py writes once per session."""
    return generate("make_cases.py", 600)


@pytest.fixture(scope="session")
def layouts():
    """Folder of layouts that make_layouts.py writes once per session."""
    return generate("make_layouts.py", 300) / "layouts"


class CommandRun:
    """Result of one command with the figures that it printed."""

    def __init__(self, result):
        self.returncode = result.returncode
        self.stdout = result.stdout
        self.stderr = result.stderr
        self.lines = result.stdout.splitlines()
        self.figures = {}
        for line in self.lines:
            match = FIGURE.match(line)
            if match:
                self.figures[match.group(1)] = float(match.group(2))
        self.errors = [line for line in self.lines if line.startswith("Error:")]


@pytest.fixture
def post():
    """Run python -m mimquad.post from the project root, as signoff does."""

    def run(folder, *arguments, vdd="1.2", signoff_dir=True):
        environment = dict(os.environ, SIGNOFF_VDD=vdd, SIGNOFF_TEMP="27",
                           SIGNOFF_CORNER="tt")
        environment.pop("SIGNOFF_DIR", None)
        if signoff_dir:
            environment["SIGNOFF_DIR"] = str(folder)
        result = subprocess.run(
            [sys.executable, "-m", "mimquad.post", *arguments],
            cwd=ROOT, env=environment, capture_output=True, text=True,
            timeout=120)
        return CommandRun(result)

    return run


@pytest.fixture
def run_folder(tmp_path):
    """Make a run folder from a log and a raw file under chosen names."""

    def make(log, raw, raw_name):
        shutil.copy(log, tmp_path / "run.log")
        shutil.copy(raw, tmp_path / raw_name)
        return tmp_path

    return make
