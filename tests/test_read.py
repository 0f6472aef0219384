import dataclasses

import numpy as np
import pytest

import measure
import stimulus as st
from gen_decks import read_program
from gen_decks import SHARE_ADDRESS, access_current, share_cycles
from read import access_times, bitline_lows, cell_misses, shares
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
    delays = [1.0, 2.0, 3.1, 2.5, 1.5, 1.5, 1.5, 1.5, 1.5]
    program, table = read_table(delays)
    times = [value for _, value in access_times(table, program, VDD)]
    assert max(times) == pytest.approx(3.1, abs=0.01)
    assert times[0] == pytest.approx(2.0, abs=0.01)


def test_the_worst_is_found_in_either_order():
    program, table = read_table([1.0, 1.2, 1.3, 1.4, 2.9, 1.0, 1.0, 1.0, 1.0])
    assert max(v for _, v in access_times(table, program, VDD)) == pytest.approx(2.9, abs=0.01)
    program, table = read_table([1.0, 2.9, 1.5, 1.4, 1.3, 1.0, 1.0, 1.0, 1.0])
    assert max(v for _, v in access_times(table, program, VDD)) == pytest.approx(2.9, abs=0.01)


def test_the_share_repeat_is_checked_but_not_timed():
    program, table = read_table([1.0] * 9)
    indices = [index for index, _ in access_times(table, program, VDD)]
    plain, injected = share_cycles(program)
    assert plain in indices and injected not in indices
    assert all(value > 0.5 for _, value in access_times(table, program, VDD))
    program, table = read_table([1.0] * 9, wrong_cycle=injected)
    with pytest.raises(measure.MeasureError, match="expected"):
        access_times(table, program, VDD)


def test_every_duty_cycle_read_and_the_plain_share_read_switch_every_bit():
    program = read_program()
    words, _ = st.replay(program)
    reads = sorted(words)
    short = [index for index in reads if program.cycles[index].high_ns < st.PERIOD_NS / 2]
    assert len(short) == 2
    for index in short + [share_cycles(program)[0]]:
        previous = words[reads[reads.index(index) - 1]]
        assert words[index] ^ previous == 0b1111, index


def test_a_read_that_repeats_the_word_before_fails():
    program = read_program()
    words, _ = st.replay(program)
    reads = sorted(words)
    short = [index for index in reads if program.cycles[index].high_ns < st.PERIOD_NS / 2][-1]
    before = reads[reads.index(short) - 1]
    cycles = list(program.cycles)
    cycles[short] = dataclasses.replace(cycles[short], address=program.cycles[before].address)
    program = dataclasses.replace(program, cycles=cycles)
    changes = {bit: [] for bit in range(st.BITS)}
    for index, word in sorted(st.replay(program)[0].items()):
        for bit in range(st.BITS):
            changes[bit].append((program.edge(index) + 1.0, (word >> bit) & 1))
    time = grid(program.end_ns)
    table = {"time": time, "v(clk)": clock(time, program, VDD)}
    for bit in range(st.BITS):
        table[f"v(q{bit})"] = levels(time, 0, changes[bit], VDD)
    with pytest.raises(measure.MeasureError, match="does not switch"):
        access_times(table, program, VDD)


def test_a_wrong_word_fails():
    program, table = read_table([1.0] * 9, wrong_cycle=6)
    with pytest.raises(measure.MeasureError, match="expected"):
        access_times(table, program, VDD)


def test_a_missing_output_fails():
    program, table = read_table([1.0] * 9)
    del table["v(q2)"]
    with pytest.raises(measure.MeasureError, match="missing"):
        access_times(table, program, VDD)


SAE_DELAY_NS = 1.5


def analog_table(signals, injected_step=0.02, cell_ua=(40.0, 0.0), dip=None):
    """The read program with SAE, bitlines, amplifier inputs and the share cells' access currents.

    signals holds V(S) - V(SB) of each slice in the plain share read; the
    injected read adds injected_step to it. dip is (cycle, column, volts) for
    an unselected bitline that falls in that cycle.
    """
    program, table = read_table([1.0] * 9)
    time = table["time"]
    sae = []
    for index, cycle in enumerate(program.cycles):
        if cycle.ce and not cycle.we:
            sae += [(program.edge(index) + SAE_DELAY_NS, 1), (program.edge(index) + 3.0, 0)]
    table["v(xm.sae)"] = levels(time, 0, sae, VDD)
    for column in range(st.COLUMNS):
        for side in ("bl", "blb"):
            table[f"v(xm.{side}{column})"] = np.full(time.shape, 1.7)
    if dip is not None:
        index, column, volts = dip
        inside = (time > program.edge(index) + 1.0) & (time < program.edge(index) + 2.0)
        table[f"v(xm.bl{column})"] = np.where(inside, volts, 1.7)
    plain, injected = share_cycles(program)
    for bit in range(st.BITS):
        difference = np.zeros(time.shape)
        difference[time >= program.edge(plain)] = signals[bit]
        difference[time >= program.edge(injected)] = signals[bit] + injected_step
        table[f"v(xm.xslice{bit}.s)"] = 0.3 + difference
        table[f"v(xm.xslice{bit}.sb)"] = np.full(time.shape, 0.3)
        column = st.array_column(bit, SHARE_ADDRESS & 3)
        for side, microamps in zip(("xal", "xar"), cell_ua):
            table[access_current(SHARE_ADDRESS >> 2, column, side).lower()] = np.full(time.shape, microamps * 1e-6)
    return program, table


def test_share_is_the_signal_over_the_injected_impedance():
    # 4 uA moved the inputs by 20 mV, so 5 kohm; 50 mV is 10 uA of a 40 uA difference
    program, table = analog_table([0.05, 0.05, 0.05, 0.05])
    assert shares(table, program, VDD) == pytest.approx([0.25] * 4, rel=1e-3)


def test_the_worst_slice_is_found_and_polarity_does_not_matter():
    program, table = analog_table([0.05, -0.05, 0.03, 0.06], injected_step=-0.02, cell_ua=(0.0, 40.0))
    values = shares(table, program, VDD)
    assert min(values) == pytest.approx(0.15, rel=1e-3)
    assert values[1] == pytest.approx(0.25, rel=1e-3)


def test_a_missing_access_current_fails():
    program, table = analog_table([0.05] * 4)
    del table[access_current(SHARE_ADDRESS >> 2, st.array_column(2, SHARE_ADDRESS & 3), "xar").lower()]
    with pytest.raises(measure.MeasureError, match="missing"):
        shares(table, program, VDD)


def test_no_injected_step_fails():
    program, table = analog_table([0.05] * 4, injected_step=0.0)
    with pytest.raises(measure.MeasureError, match="did not move"):
        shares(table, program, VDD)


def test_the_lowest_unselected_bitline_is_found():
    program, table = analog_table([0.05] * 4, dip=(4, 5, 1.2))
    unselected, selected = bitline_lows(table, program, VDD)
    assert unselected == pytest.approx(1.2, abs=1e-6)
    assert selected == pytest.approx(1.7, abs=1e-6)


def test_a_dip_on_the_selected_column_is_not_unselected():
    # cycle 4 reads column 0, so array column 4 is selected there
    program, table = analog_table([0.05] * 4, dip=(4, 4, 1.2))
    unselected, _ = bitline_lows(table, program, VDD)
    assert unselected == pytest.approx(1.7, abs=1e-6)


def end_samples(program, flip=None):
    _, states = st.replay(program)
    samples = {}
    for (row, column), value in states[-1].items():
        samples[f"cell_end_{row}_{column}_q"] = VDD * value
        samples[f"cell_end_{row}_{column}_qb"] = VDD * (1 - value)
    if flip is not None:
        samples[flip] = VDD - samples[flip]
    return samples


def test_cells_that_match_the_program_give_no_miss():
    program = read_program()
    assert cell_misses(end_samples(program), program, VDD) == []


def test_the_short_high_write_is_expected_in_the_cells():
    program = read_program()
    # the share address (row 15, column 3) is written 0101 by the last short-high write
    assert cell_misses(end_samples(program, flip="cell_end_15_3_q"), program, VDD) == ["cell_end_15_3_q"]


def test_a_missing_cell_sample_fails():
    program = read_program()
    samples = end_samples(program)
    del samples["cell_end_3_7_qb"]
    with pytest.raises(measure.MeasureError, match="missing"):
        cell_misses(samples, program, VDD)
