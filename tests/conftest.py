"""Shared test fixtures"""

import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def write_wrdata(path, time, columns):
    """Write columns in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    names = ["time"] + list(columns)
    data = np.column_stack([np.asarray(time, dtype=float)]
                           + [np.asarray(values, dtype=float) for values in columns.values()])
    with open(path, "w", encoding="ascii") as stream:
        stream.write(" " + "".join(f"{name:<14s} " for name in names) + "\n")
        for row in data:
            stream.write("".join(f"{value: .7e} " for value in row) + "\n")
    return str(path)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            assert match.group(1) not in figures, f"{match.group(1)} printed twice"
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture
def wrdata(tmp_path):
    def write(time, columns, name="run.dat"):
        return write_wrdata(tmp_path / name, time, columns)
    return write


@pytest.fixture
def measure(capsys):
    """Run a measurement's main in this process and return its figures and its output."""
    def run(module, argv):
        status = module.main([str(item) for item in argv])
        assert status == 0
        output = capsys.readouterr().out

        # echo to stderr, which the next read leaves alone, so a failure still shows it
        print(output, file=sys.stderr)
        return parse_figures(output), output
    return run


@pytest.fixture
def command(tmp_path):
    """Run a measurement as the sign-off tool does and return its status, figures and output."""
    def run(module, argv, environment=None):
        settings = dict(os.environ)
        settings["SIGNOFF_DIR"] = str(tmp_path)
        settings.update(environment or {})
        result = subprocess.run(
            [sys.executable, "-m", f"alfrec.{module}"] + [str(item) for item in argv],
            cwd=ROOT, env=settings, capture_output=True, text=True, timeout=120,
        )
        print(result.stdout, result.stderr)
        return result.returncode, parse_figures(result.stdout), result.stdout, result.stderr
    return run
