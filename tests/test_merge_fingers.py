import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import merge_fingers  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "fingers.spice")


def merged_devices():
    text = merge_fingers.merge_netlist(open(CASE).read())
    lines = text.splitlines()
    return text, [merge_fingers.parse_device(line) for line in lines if line.startswith("xmerged")]


def test_parallel_fingers_become_one_device():
    text, devices = merged_devices()
    assert len(devices) == 3
    first = devices[0]
    assert (first["drain"], first["gate"], first["source"]) == ("d", "g", "s")
    assert first["w"] == pytest.approx(16.0)
    assert first["fingers"] == 4
    # fingers drawn the other way round give their source area to the drain
    assert first["ad"] == pytest.approx(0.58 + 0.58 + 0.58 + 0.58)
    assert first["as"] == pytest.approx(1.16 + 0.58 + 0.58 + 1.16)
    assert first["pd"] == pytest.approx(4.29 * 4)
    assert first["ps"] == pytest.approx(8.58 + 4.29 + 4.29 + 8.58)


def test_other_devices_and_capacitors_stay():
    text, devices = merged_devices()
    assert (devices[1]["source"], devices[1]["w"]) == ("vss", pytest.approx(4.0))
    assert (devices[2]["l"], devices[2]["fingers"], devices[2]["w"]) == (pytest.approx(2.0), 2, pytest.approx(4.0))
    assert "C0 d s 0.22682f" in text
    assert "C1 g vss 0.1045f" in text


def test_shorted_dummy_is_dropped():
    text, devices = merged_devices()
    assert not any(device["drain"] == device["gate"] == device["source"] for device in devices)


def test_total_width_is_kept_in_either_order():
    forward = merge_fingers.merge_netlist(open(CASE).read())
    lines = open(CASE).read().splitlines()
    body = lines[2:8]
    reversed_text = "\n".join(lines[:2] + body[::-1] + lines[8:]) + "\n"
    backward = merge_fingers.merge_netlist(reversed_text)

    def widths(text):
        return sorted(round(merge_fingers.parse_device(line)["w"], 6) for line in text.splitlines()
                      if line.startswith("xmerged"))
    assert widths(forward) == widths(backward)


@pytest.mark.parametrize("text", [
    "",
    ".subckt pair d g s vss\nX0 d g s vss sky130_fd_pr__nfet_01v8 w=4\n.ends\n",
    ".subckt pair d g s vss\nX0 d g s vss sky130_fd_pr__nfet_01v8 w=4x l=1\n.ends\n",
    ".subckt pair d g s vss\nX0 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=1\n",
    ".subckt pair d g s vss\nX0 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2\n.ends\n",
    "+ w=1\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge_netlist(text)
