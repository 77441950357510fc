import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.write_text(text)
    return str(path)


def test_least_typical_greatest_in_either_order(tmp_path):
    lines = ["f3,tt,1.0,Hz,extracted", "f3,ss_cold,0.5,Hz,extracted", "f3,ff_hot,2.0,Hz,extracted"]
    for order in (lines, lines[::-1]):
        rows = datasheet.read_values(write(tmp_path / "values.csv", HEADER + "\n".join(order) + "\n"))
        entry = datasheet.characteristics(rows)["f3"]
        assert (entry["min"], entry["typ"], entry["max"], entry["count"]) == (0.5, 1.0, 2.0, 3)
        assert entry["source"] == "extracted"


def test_typical_is_the_tt_median_without_a_nominal_run(tmp_path):
    text = HEADER + "".join(f"off,tt sample {index},{value},mV,schematic\n" for index, value in enumerate([3, -1, 7], 1))
    text += "off,ff_hot sample 1,-9,mV,schematic\n"
    entry = datasheet.characteristics(datasheet.read_values(write(tmp_path / "values.csv", text)))["off"]
    assert (entry["min"], entry["typ"], entry["max"]) == (-9, 3, 7)


@pytest.mark.parametrize("text", ["", "row,where,value\nf3,tt,1\n", HEADER, HEADER + "f3,tt,fast,Hz,schematic\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path / "values.csv", text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(str(tmp_path / "values.csv"))


def test_code_from_bits():
    high, low = np.array([1.8, 0.0]), np.array([0.0, 1.8])
    bits = [high, low, low, low, low, low, high]
    assert list(datasheet.decode_code(bits, 0.9)) == [65, 62]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.decode_code(bits[:6], 0.9)


def test_table_refuses_a_missing_row():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.table_markdown({}, [("f3", "corner", "extracted")], "a run")


def test_generated_section_is_replaced(tmp_path):
    document = write(tmp_path / "d.md", f"intro\n{datasheet.BEGIN}\nold\n{datasheet.END}\nafter\n")
    datasheet.replace_generated(document, "new\n")
    assert open(document).read() == f"intro\n{datasheet.BEGIN}\nnew\n{datasheet.END}\nafter\n"
    broken = write(tmp_path / "e.md", "no markers\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_generated(broken, "new\n")


def test_waveform_column_count_is_checked(tmp_path):
    path = write(tmp_path / "w.txt", "0 1 0 2\n1 3 1 4\n")
    time, (first, second) = datasheet.read_waveform(path, 2)
    assert list(second) == [2, 4]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_waveform(path, 3)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_waveform(str(tmp_path / "none.txt"), 1)


def test_table_states_run_and_source():
    result = {"f3": {"min": 0.5, "typ": 1.0, "max": 2.0, "count": 3, "unit": "Hz", "source": "schematic"}}
    text = datasheet.table_markdown(result, [("f3", "corner", "core extracted")], "run 7")
    assert "Figures from run 7." in text
    assert "| corner | 0.5 | 1 | 2 | Hz | 3 | core extracted |" in text
