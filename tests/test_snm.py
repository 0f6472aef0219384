import numpy as np
import pytest

import measure
from snm import noise_margin

VDD = 1.8


def inverter(inputs, threshold, gain=2000.0):
    return VDD / 2 * (1.0 - np.tanh(gain * (inputs - threshold) / 2))


def sweep():
    return np.linspace(0.0, VDD, 721)


def test_two_sharp_inverters_at_mid_rail_give_half_the_rail():
    x = sweep()
    margin = noise_margin(x, inverter(x, VDD / 2), x, inverter(x, VDD / 2))
    assert margin == pytest.approx(VDD / 2, abs=0.03)


def test_the_smaller_lobe_sets_the_margin_in_either_order():
    x = sweep()
    low, high = inverter(x, 0.6), inverter(x, 0.9)
    one = noise_margin(x, low, x, high)
    other = noise_margin(x, high, x, low)
    assert one == pytest.approx(other, abs=1e-3)
    assert one == pytest.approx(0.6, abs=0.02)


def test_a_cell_with_one_stable_state_gives_no_margin():
    x = sweep()
    flat = np.full_like(x, 1.2)
    assert noise_margin(x, flat, x, inverter(x, VDD / 2)) <= 0.0


def test_broken_curves_fail():
    x = sweep()
    with pytest.raises(measure.MeasureError):
        noise_margin(x, np.full_like(x, np.nan), x, x)
    with pytest.raises(measure.MeasureError):
        noise_margin(x[:2], x[:2], x[:2], x[:2])
