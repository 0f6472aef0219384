import re

import numpy as np
import pytest

import measure
import stimulus as st
from cosim import checks
from gen_decks import (COSIM_FIRST_OPERATION, COSIM_USER_READ, COSIM_USER_READ_EDGE, COSIM_USER_WORD, COSIM_WORDS,
                       cosim_operations, cosim_program)
from waveforms import clock, grid, levels, write_table

VDD = 1.8
ACCESS_NS = 2.2
WRITE_NS = 2.0
SAE_NS = (1.2, 2.9)  # rise and fall after the edge
SPLIT_NS = (1.3, 3.0)
SPLIT_V = 1.0


def operation_edges(program):
    return [program.edge(COSIM_FIRST_OPERATION + index) for index in range(len(cosim_operations()))]


def cosim_table(late_read=None, stuck_write=None, moved=None, fail_at=None, stop_ns=None, amplifier=None,
                user=None):
    """Waveforms of a good run; each argument plants one fault at the operation of that index.

    amplifier is (index, bit, volts), the split of one read's amplifier taken
    positive for its data, and user is one fault of the user read: missing,
    low, weak or lost before the march reads.
    """
    program = cosim_program()
    time = grid(stop_ns or program.end_ns - st.PERIOD_NS + 1.0, 0.05)
    operations = [cycle for _, cycle in cosim_operations()]
    edges = operation_edges(program)
    pins = {name: [] for name in ["ce", "we", "sleep"] + [f"a{bit}" for bit in range(6)] +
            [f"d{bit}" for bit in range(st.BITS)]}
    cells = st.initial_cells(st.Program(operations))
    cell_changes = {key: [] for key in cells}
    q_changes = {bit: [] for bit in range(st.BITS)}
    sae = []
    split_changes = {bit: [] for bit in range(st.BITS)}  # (time, signed split) of S over SB

    def read_back(edge, word, delay, split_of):
        sae.extend([(edge + SAE_NS[0], 1), (edge + SAE_NS[1], 0)])
        for bit in range(st.BITS):
            polarity = 1 if (word >> bit) & 1 else -1
            split_changes[bit] += [(edge + SPLIT_NS[0], polarity * split_of(bit)), (edge + SPLIT_NS[1], 0.0)]
            q_changes[bit].append((edge + delay, (word >> bit) & 1))

    user_edge = program.edge(COSIM_USER_READ_EDGE)
    if user != "missing":
        drive = user_edge - st.PERIOD_NS / 2
        pins["ce"] += [(drive, 1), (drive + st.PERIOD_NS, 0)]
        for bit in range(6):
            pins[f"a{bit}"] += [(drive, (COSIM_USER_READ.address >> bit) & 1), (drive + st.PERIOD_NS, 0)]
        read_back(user_edge, 0 if user == "low" else COSIM_USER_WORD, ACCESS_NS,
                  lambda bit: 0.2 if user == "weak" and bit == 1 else SPLIT_V)
        if user == "lost":
            q_changes[3].append((edges[5], 0))

    for index, (edge, cycle) in enumerate(zip(edges, operations)):
        drive = edge - st.PERIOD_NS / 2
        address = cycle.address ^ 1 if index == moved else cycle.address
        pins["ce"].append((drive, 1))
        pins["we"].append((drive, int(cycle.we)))
        for bit in range(6):
            pins[f"a{bit}"].append((drive, (address >> bit) & 1))
        for bit in range(st.BITS):
            pins[f"d{bit}"].append((drive, (cycle.data >> bit) & 1))
        if cycle.we and index != stuck_write:
            for bit in range(st.BITS):
                key = (cycle.row, st.array_column(bit, cycle.column))
                cell_changes[key].append((edge + WRITE_NS, (cycle.data >> bit) & 1))
        cells, word = st.apply(cells, cycle)
        if word is not None:
            delay = st.PERIOD_NS + ACCESS_NS if index == late_read else ACCESS_NS

            def split_of(bit, index=index):
                return amplifier[2] if amplifier and amplifier[:2] == (index, bit) else SPLIT_V

            read_back(edge, word, delay, split_of)
    pins["ce"].append((edges[-1] + st.PERIOD_NS / 2, 0))

    table = {"time": time, "v(clk)": clock(time, program, VDD)}
    for name, changes in pins.items():
        table[f"v({name})"] = levels(time, 0, changes, VDD)
    table["v(xm.sae)"] = levels(time, 0, sae, VDD)
    for bit in range(st.BITS):
        table[f"v(q{bit})"] = levels(time, 0, q_changes[bit], VDD)
        split = signed_levels(time, split_changes[bit])
        table[f"v(xm.xslice{bit}.s)"] = np.maximum(split, 0.0)
        table[f"v(xm.xslice{bit}.sb)"] = np.maximum(-split, 0.0)
    initial = st.initial_cells(st.Program(operations))
    for (row, column), value in initial.items():
        if row < COSIM_WORDS // 4:
            q = levels(time, value, cell_changes[(row, column)], VDD)
            table[f"v({st.cell_node(row, column, 'q')})"] = q
            table[f"v({st.cell_node(row, column, 'qb')})"] = VDD - q
    table["v(fail)"] = levels(time, 0, [] if fail_at is None else [(fail_at, 1)], VDD)
    table["v(rst_n)"] = levels(time, 0, [(2.0, 1)], VDD)
    return table


def signed_levels(time, changes):
    """A waveform stepping to each (time_ns, volts), with the same ramps as levels."""
    values = np.zeros(time.shape)
    for at, volts in sorted(changes):
        values = np.where(time >= at, volts, values)
    return np.convolve(values, np.ones(3) / 3, mode="same")


def test_the_march_has_both_elements_over_every_word():
    operations = cosim_operations()
    assert len(operations) == 48
    assert [cycle.address for element, cycle in operations if element == 1] == list(range(16))
    assert [(cycle.we, cycle.data) for _, cycle in operations[16:20]] == [(False, 0), (True, 15), (False, 0),
                                                                          (True, 15)]


def test_every_cell_of_the_tested_words_starts_at_one():
    cells = st.initial_cells(cosim_program())
    for word in range(COSIM_WORDS):
        for bit in range(st.BITS):
            assert cells[(word >> 2, st.array_column(bit, word & 3))] == 1


def test_a_good_run_passes_every_operation():
    assert checks(cosim_table(), VDD) == (48, [], pytest.approx(SPLIT_V, abs=0.01))


def test_a_read_is_judged_at_the_following_edge():
    passed, misses, _ = checks(cosim_table(late_read=16), VDD)
    assert passed == 47
    assert misses[0].startswith("r0@0: Q reads")


def test_an_amplifier_that_resolves_the_wrong_way_fails_its_read():
    passed, misses, split = checks(cosim_table(amplifier=(18, 2, -SPLIT_V)), VDD)
    assert (passed, len(misses)) == (47, 1)
    assert misses[0].startswith("r0@1: amplifier 2 resolves the wrong way (-1.00 V)")
    assert split == pytest.approx(0.0, abs=0.01)


def test_a_weak_amplifier_fails_its_read():
    passed, misses, split = checks(cosim_table(amplifier=(46, 0, 0.25)), VDD)
    assert (passed, len(misses)) == (47, 1)
    assert misses[0].startswith("r0@15: amplifier 0 splits only 0.25 V")
    assert split == pytest.approx(0.25, abs=0.01)
    passed, _, split = checks(cosim_table(amplifier=(46, 0, 0.35)), VDD)
    assert (passed, split) == (48, pytest.approx(0.35, abs=0.01))


def test_the_user_read_must_return_ones_with_resolved_amplifiers():
    with pytest.raises(measure.MeasureError, match="user read before the test is missing"):
        checks(cosim_table(user="missing"), VDD)
    with pytest.raises(measure.MeasureError, match=r"user read gives Q = \[0, 0, 0, 0\]"):
        checks(cosim_table(user="low"), VDD)
    with pytest.raises(measure.MeasureError, match="amplifier 1 splits only 0.20 V"):
        checks(cosim_table(user="weak"), VDD)
    with pytest.raises(measure.MeasureError, match="Q does not hold the user read's word"):
        checks(cosim_table(user="lost"), VDD)


def test_a_write_that_leaves_its_cells_fails():
    passed, misses, _ = checks(cosim_table(stuck_write=17), VDD)
    assert passed == 47
    assert misses[0].startswith("wf@0: cells hold 0")
    passed, misses, _ = checks(cosim_table(stuck_write=3), VDD)
    assert (passed, misses[0][:13]) == (47, "w0@3: cells h")


def test_a_misplaced_operation_fails():
    passed, misses, _ = checks(cosim_table(moved=5), VDD)
    assert passed == 47
    assert misses[0].startswith("w0@5: issued as")


def test_a_rising_fail_fails_every_read():
    program = cosim_program()
    passed, misses, _ = checks(cosim_table(fail_at=operation_edges(program)[-1] + 1.0), VDD)
    assert passed == 32
    assert all(line.endswith("FAIL rose") for line in misses)


def test_a_run_cut_short_fails_the_rest():
    program = cosim_program()
    stop = operation_edges(program)[30] + 1.0
    passed, misses, _ = checks(cosim_table(stop_ns=stop), VDD)
    assert passed == 16 + 7  # the last read issued has no compare edge
    assert "does not end within the run" in misses[0]
    assert "not issued" in misses[-1]


def test_a_missing_vector_and_a_garbled_file_fail(tmp_path):
    for name in ("v(q2)", "v(xm.sae)", "v(xm.xslice3.sb)"):
        table = cosim_table()
        del table[name]
        with pytest.raises(measure.MeasureError, match=f"vector {re.escape(name)} is missing"):
            checks(table, VDD)
    path = tmp_path / "cosim.txt"
    write_table(path, {"time": np.arange(3.0), "v(clk)": np.zeros(3)})
    path.write_text(path.read_text().replace("0.0", "x", 1))
    with pytest.raises(measure.MeasureError):
        measure.load_table(str(path))
