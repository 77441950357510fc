import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "output_resistance.sp")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def run_case(tmp_path, rout="3t", remove=None):
    text = open(CASE).read().replace("$ROOT", ROOT)
    text, count = re.subn(r"\brout=\S+", f"rout={rout}", text, count=1)
    assert count == 1
    if remove:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(remove)) + "\n"
    deck = tmp_path / "output_resistance.sp"
    deck.write_text(text)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"error", output, re.IGNORECASE):
        raise RuntimeError(output[-2000:])
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    if "zout_tohm" not in figures or "gain_open" not in figures:
        raise RuntimeError(output[-2000:])
    return figures


def test_three_teraohm(tmp_path):
    figures = run_case(tmp_path)
    assert figures["zout_tohm"] == pytest.approx(3.0, rel=0.01)
    assert figures["gain_open"] == pytest.approx(600, rel=0.01)


def test_half_the_resistance_halves_the_gain(tmp_path):
    figures = run_case(tmp_path, rout="1.5t")
    assert figures["zout_tohm"] == pytest.approx(1.5, rel=0.01)
    assert figures["gain_open"] == pytest.approx(300, rel=0.01)


def test_missing_hold_resistor_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_case(tmp_path, remove="rheld")


def test_missing_gm_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_case(tmp_path, remove="set gm_pav")
