import pytest

import measure
import stimulus as st
from gen_decks import wake_program
from wake import retained, wake_time
from waveforms import grid, levels

VDD = 1.8
ACCESS_NS = 2.0


def wake_table(taken_after):
    """SLEEP as programmed, Q right from the read that taken_after[n] cycles follow each release."""
    program, segments = wake_program()
    words, _ = st.replay(program)
    time = grid(program.end_ns, 0.02)
    sleep = []
    for item in program.sleeps:
        sleep += [(item.rise_ns, 1), (item.fall_ns, 0)]
    table = {"time": time, "v(sleep)": levels(time, 0, sleep, VDD)}
    changes = {bit: [] for bit in range(st.BITS)}
    for segment, delay in zip(segments, taken_after):
        for index in range(segment["first_read"] + delay, segment["last_read"] + 1):
            if index in words:
                for bit in range(st.BITS):
                    changes[bit].append((program.edge(index) + ACCESS_NS, (words[index] >> bit) & 1))
        changes_end = program.edge(segment["last_read"] + 1) + 0.5
        for bit in range(st.BITS):
            changes[bit].append((changes_end, 0))
    for bit in range(st.BITS):
        table[f"v(q{bit})"] = levels(time, 0, changes[bit], VDD)
    return program, segments, words, table


def test_wake_counts_from_release_to_the_first_read_that_stays_right():
    program, segments, words, table = wake_table([1, 2, 0])
    for segment, delay in zip(segments, [1, 2, 0]):
        expected = program.edge(segment["first_read"] + delay) + ACCESS_NS - segment["release_ns"]
        assert wake_time(table, program, segment, words, VDD) == pytest.approx(expected, abs=0.02)


def test_a_later_wrong_read_moves_the_count_on():
    program, segments, words, table = wake_table([1, 1, 1])
    segment = segments[0]
    bad = segment["first_read"] + 3
    sample = program.edge(bad + 1) - 0.2
    table["v(q0)"] = table["v(q0)"].copy()
    table["v(q0)"][abs(table["time"] - sample) < 0.3] = VDD - table["v(q0)"][abs(table["time"] - sample) < 0.3]
    expected = program.edge(bad + 1) + ACCESS_NS - segment["release_ns"]
    assert wake_time(table, program, segment, words, VDD) == pytest.approx(expected, abs=0.05)


def test_no_correct_read_fails():
    program, segments, words, table = wake_table([1, 1, 1])
    for bit in range(st.BITS):
        table[f"v(q{bit})"] = 0 * table["time"]
    with pytest.raises(measure.MeasureError):
        wake_time(table, program, segments[0], words, VDD)


def test_retained_counts_cells_with_both_nodes_right():
    program, segments = wake_program()
    _, states = st.replay(program)
    cells = states[segments[0]["last_read"] + 1]
    samples = {}
    for (row, column), value in cells.items():
        samples[f"cell_wake0_{row}_{column}_q"] = VDD * value
        samples[f"cell_wake0_{row}_{column}_qb"] = VDD * (1 - value)
    assert retained(samples, "wake0", cells, VDD) == 256
    samples["cell_wake0_2_3_qb"] = samples["cell_wake0_2_3_q"]
    assert retained(samples, "wake0", cells, VDD) == 255
    del samples["cell_wake0_0_0_q"]
    with pytest.raises(measure.MeasureError):
        retained(samples, "wake0", cells, VDD)


def decay_table(program, settle_ns):
    """VDDP falling linearly from VDD to 0 over twice settle_ns after each SLEEP rise, then rising at release."""
    import numpy as np

    time = grid(program.end_ns, 0.02)
    vddp = np.full(time.shape, VDD)
    for item in program.sleeps:
        inside = (time >= item.rise_ns) & (time < item.fall_ns)
        share = np.clip((time - item.rise_ns) / (2 * settle_ns), 0.0, 1.0)
        vddp = np.where(inside, VDD * (1 - share), vddp)
    return {"time": time, "v(xm.vddp)": vddp}


def test_settle_time_is_the_fall_to_five_percent():
    from wake import settle_time
    program, _ = wake_program()
    table = decay_table(program, 100.0)
    assert settle_time(table, program.sleeps[0], VDD) == pytest.approx(190.0, abs=0.1)


def test_a_rail_that_never_settles_fails():
    from wake import settle_time
    program, _ = wake_program()
    table = decay_table(program, 10 * (program.sleeps[0].fall_ns - program.sleeps[0].rise_ns))
    with pytest.raises(measure.MeasureError, match="did not fall"):
        settle_time(table, program.sleeps[0], VDD)
