import pytest

import measure
from gen_decks import leak_program
from leak import leakage


def samples_for(stopped_ua, running_ua, end_ns=None, standby_ua=(0.5, 30.0)):
    _, windows = leak_program()
    samples = {"end_s": (end_ns or max(end for _, end in windows.values())) * 1e-9}
    values = (("stopped", stopped_ua), ("running", running_ua), ("standby_settling", standby_ua[0]),
              ("standby_stopped", standby_ua[0]), ("standby_running", standby_ua[1]))
    for name, value in values:
        start, end = windows[name]
        samples[f"{name}_vsupply"] = -value * 1e-6 * (end - start) * 1e-9
        samples[f"{name}_vdrive"] = -0.2e-6 * (end - start) * 1e-9
    return samples, windows


def test_both_currents_come_back_in_microamps():
    samples, windows = samples_for(1.5, 2.5)
    currents = leakage(samples, windows)
    assert currents["stopped_vsupply"] == pytest.approx(1.5, rel=1e-6)
    assert currents["running_vsupply"] == pytest.approx(2.5, rel=1e-6)
    assert currents["stopped_vdrive"] == pytest.approx(0.2, rel=1e-6)
    assert currents["standby_stopped_vsupply"] == pytest.approx(0.5, rel=1e-6)
    assert currents["standby_running_vsupply"] == pytest.approx(30.0, rel=1e-6)


def test_standby_comes_before_the_sleep_and_its_windows_are_whole_periods():
    program, windows = leak_program()
    assert windows["standby_running"][1] < program.sleeps[0].rise_ns
    for name in ("standby_stopped", "standby_running"):
        start, end = windows[name]
        assert (end - start) / 10.0 == pytest.approx(round((end - start) / 10.0))


def test_a_missing_standby_charge_fails():
    samples, windows = samples_for(1.5, 2.5)
    del samples["standby_stopped_vsupply"]
    with pytest.raises(measure.MeasureError, match="missing"):
        leakage(samples, windows)


def test_the_windows_are_the_end_of_each_part():
    _, windows = leak_program()
    assert windows["stopped"][1] < windows["running"][0]
    assert windows["running"][1] - windows["running"][0] == pytest.approx(100.0)


def test_a_short_run_fails():
    samples, windows = samples_for(1.5, 2.5, end_ns=400.0)
    with pytest.raises(measure.MeasureError, match="ends"):
        leakage(samples, windows)


def test_a_missing_charge_fails():
    samples, windows = samples_for(1.5, 2.5)
    del samples["running_vsupply"]
    with pytest.raises(measure.MeasureError, match="missing"):
        leakage(samples, windows)
