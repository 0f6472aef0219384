import numpy as np
import pytest

import measure
from energy import BRANCH_OHMS, energies
from gen_decks import energy_program
from waveforms import clock, grid

VDD = 1.8


def energy_table(pin_ma, control_ma, slice_ma):
    program = energy_program()
    time = grid(program.end_ns)
    table = {"time": time, "v(clk)": clock(time, program, VDD), "i(vsupply)": np.full(time.shape, -pin_ma * 1e-3)}
    table["v(xm.vddp)"] = np.full(time.shape, VDD)
    table["v(vdd_macro)"] = np.full(time.shape, VDD)
    table["v(xm.vddp_control)"] = VDD - control_ma * 1e-3 * BRANCH_OHMS + 0 * time
    table["v(xm.vddp_decoder)"] = np.full(time.shape, VDD)
    table["v(xm.vdd_array)"] = np.full(time.shape, VDD)
    for bit in range(4):
        table[f"v(xm.vddp_slice{bit})"] = VDD - slice_ma * 1e-3 * BRANCH_OHMS + 0 * time
        table[f"v(xm.vdd_slice{bit})"] = np.full(time.shape, VDD)
    return program, table


def test_a_steady_current_gives_its_energy_per_cycle():
    program, table = energy_table(pin_ma=0.1, control_ma=0.02, slice_ma=0.01)
    total, blocks = energies(table, program, VDD)
    assert total == pytest.approx(VDD * 0.1e-3 * 10e-9 * 1e12, rel=1e-3)
    assert blocks["control"] == pytest.approx(VDD * 0.02e-3 * 10e-9 * 1e12, rel=1e-3)
    assert blocks["bit_slices"] == pytest.approx(4 * VDD * 0.01e-3 * 10e-9 * 1e12, rel=1e-3)
    assert blocks["power_switch"] == pytest.approx(total - blocks["control"] - blocks["bit_slices"], rel=1e-6)


def test_a_missing_branch_fails():
    program, table = energy_table(0.1, 0.02, 0.01)
    del table["v(xm.vddp_decoder)"]
    with pytest.raises(measure.MeasureError):
        energies(table, program, VDD)
