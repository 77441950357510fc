import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bench  # noqa: E402
import records  # noqa: E402


def test_measured_takes_the_block_runs_and_the_sweep(tmp_path, monkeypatch):
    np.savetxt(tmp_path / "gm1_sweep.txt", [[-0.1, -2e-11], [0.0, 0.0], [0.1, 2e-11]])
    seen = {}

    def model_biquad(cells, capacitance):
        seen["capacitance"] = capacitance
        return "biquad"

    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    monkeypatch.setattr(bench, "environment_settings", lambda: {"folder": str(tmp_path)})
    monkeypatch.setattr(bench, "measure_cells", lambda environment: ({}, {"x": 52e-12, "y": 26e-12},
                                                                     {"x": 3.5e-12, "y": 2.1e-12}))
    monkeypatch.setattr(bench, "model_biquad", model_biquad)
    biquad, voltage, current, source = records.measured()
    assert biquad == "biquad" and source == "ff_hot"
    assert seen["capacitance"] == {"x": 52e-12, "y": 26e-12}
    assert list(voltage) == [-0.1, 0.0, 0.1] and current[2] == 2e-11
