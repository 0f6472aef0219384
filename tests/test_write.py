import pytest

import measure
import stimulus as st
from gen_decks import write_program
from waveforms import clock, grid, levels
from write import margins

VDD = 1.8
WORDLINE_FALL_NS = 1.5
RAMP_SHARE_NS = 0.016  # a 40 ps ramp passes 90 % this long after its centre


def write_table(flips, stuck=None):
    """Wordlines high from 0.5 to 1.5 ns after each write edge; cells flip at the given delays."""
    program = write_program()
    time = grid(program.end_ns)
    table = {"time": time, "v(clk)": clock(time, program, VDD)}
    cells = st.initial_cells(program)
    wordlines, nodes = {}, {}
    for (row, column), value in cells.items():
        nodes[(row, column)] = (value, [])
    writes = iter(flips)
    for index, cycle in enumerate(program.cycles):
        if not (cycle.ce and cycle.we):
            continue
        edge = program.edge(index)
        wordlines.setdefault(cycle.row, []).extend([(edge + 0.5, 1), (edge + WORDLINE_FALL_NS, 0)])
        delay = next(writes)
        for bit, value in enumerate(st.word_bits(cycle.data)):
            key = (cycle.row, st.array_column(bit, cycle.column))
            if (index, bit) != stuck:
                nodes[key][1].append((edge + delay, value))
    for row, changes in wordlines.items():
        table[f"v(xm.wl{row})"] = levels(time, 0, changes, VDD)
    for (row, column), (initial, changes) in nodes.items():
        q = levels(time, initial, changes, VDD)
        table[f"v({st.cell_node(row, column, 'q')})"] = q
        table[f"v({st.cell_node(row, column, 'qb')})"] = VDD - q
    return program, table


def worst(program, table):
    return min(margin for _, _, margin in margins(table, program, VDD))


def test_margin_is_wordline_fall_less_the_slowest_flip_in_either_order():
    flips = [0.7, 0.8, 1.1, 0.6, 0.7, 0.9, 0.8, 0.75]
    program, table = write_table(flips)
    assert worst(program, table) == pytest.approx(WORDLINE_FALL_NS - 1.1 - RAMP_SHARE_NS, abs=0.01)
    program, table = write_table(flips[::-1])
    assert worst(program, table) == pytest.approx(WORDLINE_FALL_NS - 1.1 - RAMP_SHARE_NS, abs=0.01)


def test_a_flip_after_the_wordline_fell_is_negative():
    program, table = write_table([0.7, 1.9, 0.7, 0.7, 0.7, 0.7, 0.7, 0.7])
    assert worst(program, table) == pytest.approx(WORDLINE_FALL_NS - 1.9 - RAMP_SHARE_NS, abs=0.01)


def test_a_cell_that_never_flips_counts_to_the_next_edge():
    program, table = write_table([0.7] * 8, stuck=(4, 2))
    assert worst(program, table) == pytest.approx(WORDLINE_FALL_NS - st.PERIOD_NS, abs=0.01)


def test_a_missing_wordline_fails():
    program, table = write_table([0.7] * 8)
    del table["v(xm.wl15)"]
    with pytest.raises(measure.MeasureError):
        margins(table, program, VDD)
