import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def run_case(tmp_path, case, parameters=None, remove=None, required=(), timeout=300):
    """Runs a deck of tests/cases with its parameters replaced, and returns the figures it printed."""
    text = open(os.path.join(ROOT, "tests", "cases", case)).read().replace("$ROOT", ROOT)
    for name, value in (parameters or {}).items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    if remove:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(remove)) + "\n"
    deck = tmp_path / case
    deck.write_text(text)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=timeout)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"error", output, re.IGNORECASE):
        raise RuntimeError(output[-2000:])
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    if any(name not in figures for name in required):
        raise RuntimeError(output[-2000:])
    return figures
