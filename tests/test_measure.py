import numpy as np
import pytest

import measure
from waveforms import grid, levels, write_table


def test_crossings_find_both_directions_at_their_times():
    time = grid(10.0)
    values = levels(time, 0, [(2.0, 1), (7.0, 0)], 1.8)
    assert measure.first_crossing(time, values, 0.9, +1, 0, 10) == pytest.approx(2.0, abs=1e-3)
    assert measure.first_crossing(time, values, 0.9, -1, 0, 10) == pytest.approx(7.0, abs=1e-3)
    assert measure.first_crossing(time, values, 0.9, +1, 3, 10) is None


def test_integral_of_a_known_pulse():
    time = grid(10.0)
    values = levels(time, 0, [(2.0, 1), (6.0, 0)], 1.0)
    assert measure.integral(time, values, 0.0, 9.0) == pytest.approx(4.0, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.integral(time, values, 5.0, 20.0)


def test_logic_levels():
    assert measure.logic(1.7, 1.8) == 1
    assert measure.logic(0.1, 1.8) == 0
    assert measure.logic(0.9, 1.8) is None


def test_table_round_trip_in_ns(tmp_path):
    time = grid(2.0)
    path = tmp_path / "t.txt"
    write_table(path, {"time": time, "v(a)": np.sin(time)})
    table = measure.load_table(str(path))
    assert table["time"][-1] == pytest.approx(time[-1])
    assert np.allclose(table["v(a)"], np.sin(time))


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load_table(str(tmp_path / "none.txt"))
    path = tmp_path / "bad.txt"
    path.write_text("time v(a)\n0 1\n1e-9 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.load_table(str(path))
    path.write_text("0 1\n1e-9 2\n")
    with pytest.raises(measure.MeasureError):
        measure.load_table(str(path))


def test_samples_parse_and_reject_garbage(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("noise\nsample q_1_0 1.79\nsample cell_a 6.2E-07\n")
    assert measure.load_samples(str(path)) == {"q_1_0": 1.79, "cell_a": 6.2e-07}
    path.write_text("sample q_1_0 nan-ish\n")
    with pytest.raises(measure.MeasureError):
        measure.load_samples(str(path))
