import pytest

import measure
import stimulus as st
from gen_decks import read_program
from read import access_times
from waveforms import clock, grid, levels

VDD = 1.8


def read_table(delays, wrong_cycle=None):
    """CLK and Q of the read program, each read's Q settling at its edge plus its delay."""
    program = read_program()
    time = grid(program.end_ns)
    cells = st.initial_cells(program)
    changes = {bit: [] for bit in range(st.BITS)}
    reads = iter(delays)
    for index, cycle in enumerate(program.cycles):
        cells, word = st.apply(cells, cycle)
        if word is None:
            continue
        if index == wrong_cycle:
            word ^= 1
        delay = next(reads)
        for bit in range(st.BITS):
            changes[bit].append((program.edge(index) + delay, (word >> bit) & 1))
    table = {"time": time, "v(clk)": clock(time, program, VDD)}
    for bit in range(st.BITS):
        table[f"v(q{bit})"] = levels(time, 0, changes[bit], VDD)
    return program, table


def test_access_is_the_slowest_read_after_the_first():
    delays = [1.0, 2.0, 3.1, 2.5, 1.5]
    program, table = read_table(delays)
    times = [value for _, value in access_times(table, program, VDD)]
    assert max(times) == pytest.approx(3.1, abs=0.01)
    assert times[0] == pytest.approx(2.0, abs=0.01)


def test_the_worst_is_found_in_either_order():
    program, table = read_table([1.0, 1.2, 1.3, 1.4, 2.9])
    assert max(v for _, v in access_times(table, program, VDD)) == pytest.approx(2.9, abs=0.01)
    program, table = read_table([1.0, 2.9, 1.5, 1.4, 1.3])
    assert max(v for _, v in access_times(table, program, VDD)) == pytest.approx(2.9, abs=0.01)


def test_a_wrong_word_fails():
    program, table = read_table([1.0] * 5, wrong_cycle=6)
    with pytest.raises(measure.MeasureError, match="expected"):
        access_times(table, program, VDD)


def test_a_missing_output_fails():
    program, table = read_table([1.0] * 5)
    del table["v(q2)"]
    with pytest.raises(measure.MeasureError, match="missing"):
        access_times(table, program, VDD)


def test_headroom_is_the_smallest_margin_just_before_sae():
    import numpy as np

    from gen_decks import conveyor_vectors
    from read import headroom

    program, table = read_table([1.0] * 5)
    time = table["time"]
    sae = []
    for index, cycle in enumerate(program.cycles):
        if cycle.ce and not cycle.we:
            sae += [(program.edge(index) + 1.0, 1), (program.edge(index) + 2.0, 0)]
    table["v(xm.sae)"] = levels(time, 0, sae, VDD)
    vectors = conveyor_vectors()
    for vds, vdsat in zip(vectors[0::2], vectors[1::2]):
        table[vds.lower()] = np.full(time.shape, -0.9)
        table[vdsat.lower()] = np.full(time.shape, -0.3)
    dip = vectors[4].lower()
    table[dip] = np.where(abs(time - (program.edge(8) + 0.95)) < 0.1, -0.45, -0.9)
    assert headroom(table, program, VDD) == pytest.approx(0.15, abs=1e-3)
    del table[vectors[3].lower()]
    with pytest.raises(measure.MeasureError):
        headroom(table, program, VDD)
