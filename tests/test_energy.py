import numpy as np
import pytest

import measure
import stimulus as st
from energy import BRANCH_OHMS, energies
from gen_decks import access_current, energy_program
from waveforms import clock, grid, levels

VDD = 1.8
SAE_DELAY_NS = 1.5


def energy_table(pin_ma, control_ma, slice_ma, cell_ua=0.0, amplifier_ma=0.0):
    """Steady branch currents, with each read's half-selected cells and amplifiers conducting for 1 ns.

    The cells conduct from the edge to SAE, and the slices draw amplifier_ma
    more from SAE on for 1 ns.
    """
    program = energy_program()
    time = grid(program.end_ns)
    table = {"time": time, "v(clk)": clock(time, program, VDD), "i(vsupply)": np.full(time.shape, -pin_ma * 1e-3)}
    sae, conducting, after = [], np.zeros(time.shape, bool), np.zeros(time.shape, bool)
    for index, cycle in enumerate(program.cycles):
        if cycle.ce and not cycle.we:
            edge = program.edge(index)
            sae += [(edge + SAE_DELAY_NS, 1), (edge + 3.0, 0)]
            conducting |= (time >= edge + SAE_DELAY_NS - 1.0) & (time < edge + SAE_DELAY_NS)
            after |= (time >= edge + SAE_DELAY_NS) & (time < edge + SAE_DELAY_NS + 1.0)
    table["v(xm.sae)"] = levels(time, 0, sae, VDD)
    table["v(xm.vddp)"] = np.full(time.shape, VDD)
    table["v(vdd_macro)"] = np.full(time.shape, VDD)
    table["v(xm.vddp_control)"] = VDD - control_ma * 1e-3 * BRANCH_OHMS + 0 * time
    table["v(xm.vddp_decoder)"] = np.full(time.shape, VDD)
    table["v(xm.vdd_array)"] = np.full(time.shape, VDD)
    half_selected_ma = 12 * cell_ua * 1e-3 / 4
    for bit in range(4):
        current = slice_ma + np.where(conducting, half_selected_ma, 0.0) + np.where(after, amplifier_ma, 0.0)
        table[f"v(xm.vddp_slice{bit})"] = VDD - current * 1e-3 * BRANCH_OHMS
        table[f"v(xm.vdd_slice{bit})"] = np.full(time.shape, VDD)
    rows = {cycle.row for cycle in program.cycles if cycle.ce}
    for row in rows:
        for column in range(st.COLUMNS):
            table[access_current(row, column, "xal").lower()] = np.zeros(time.shape)
            table[access_current(row, column, "xar").lower()] = np.zeros(time.shape)
    for index, cycle in enumerate(program.cycles):
        if cycle.ce and not cycle.we:
            edge = program.edge(index)
            window = (time >= edge + SAE_DELAY_NS - 1.0) & (time < edge + SAE_DELAY_NS)
            for column in range(st.COLUMNS):
                if column % 4 != cycle.column:
                    name = access_current(cycle.row, column, "xal" if column % 2 else "xar").lower()
                    table[name] = np.where(window, cell_ua * 1e-6, table[name])
    return program, table


def test_a_steady_current_gives_its_energy_per_cycle():
    program, table = energy_table(pin_ma=0.1, control_ma=0.02, slice_ma=0.01)
    total, lines, _ = energies(table, program, VDD)
    assert total == pytest.approx(VDD * 0.1e-3 * 10e-9 * 1e12, rel=1e-3)
    assert lines["control"] == pytest.approx(VDD * 0.02e-3 * 10e-9 * 1e12, rel=1e-3)
    slices = lines["half_selected"] + lines["read_path"] + lines["amplifiers"]
    assert slices == pytest.approx(4 * VDD * 0.01e-3 * 10e-9 * 1e12, rel=1e-3)
    assert lines["power_switch"] == pytest.approx(total - lines["control"] - slices, rel=1e-6)


def test_half_selected_cells_are_split_from_the_read_path():
    # twelve cells at 50 uA for 1 ns, 4 x 0.1 mA for 1 ns after SAE
    program, table = energy_table(pin_ma=1.0, control_ma=0.0, slice_ma=0.0, cell_ua=50.0, amplifier_ma=0.1)
    total, lines, charge = energies(table, program, VDD)
    assert lines["half_selected"] == pytest.approx(VDD * 12 * 50e-6 * 1e-9 * 1e12, rel=1e-2)
    assert lines["read_path"] == pytest.approx(0.0, abs=2e-3)
    assert lines["amplifiers"] == pytest.approx(VDD * 4 * 0.1e-3 * 1e-9 * 1e12, rel=1e-2)
    assert charge == pytest.approx(50.0, rel=1e-2)


def test_a_missing_branch_fails():
    program, table = energy_table(0.1, 0.02, 0.01)
    del table["v(xm.vddp_decoder)"]
    with pytest.raises(measure.MeasureError):
        energies(table, program, VDD)


def test_a_missing_access_current_fails():
    program, table = energy_table(0.1, 0.02, 0.01)
    del table[access_current(15, 5, "xal").lower()]
    with pytest.raises(measure.MeasureError, match="missing"):
        energies(table, program, VDD)
