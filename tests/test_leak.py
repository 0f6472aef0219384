import numpy as np
import pytest

import measure
from leak import leakage
from waveforms import grid


def test_the_mean_over_the_last_window_ignores_the_entry():
    time = grid(1016.0, 0.5)
    macro = np.where(time < 500.0, -50e-6, -1.5e-6)
    drivers = np.full(time.shape, -0.2e-6)
    retention, inputs = leakage({"time": time, "i(vsupply)": macro, "i(vdrive)": drivers}, time[-1])
    assert retention == pytest.approx(1.5, rel=1e-3)
    assert inputs == pytest.approx(0.2, rel=1e-3)


def test_a_short_run_fails():
    time = grid(400.0, 0.5)
    table = {"time": time, "i(vsupply)": 0 * time, "i(vdrive)": 0 * time}
    with pytest.raises(measure.MeasureError):
        leakage(table, 1016.0)
