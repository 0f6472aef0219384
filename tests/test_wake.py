import dataclasses

import pytest

import measure
import stimulus as st
from gen_decks import wake_program
from wake import retained, retention, wake_time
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
    program, segments, words, table = wake_table([0, 0, 0])
    segment = segments[0]
    bad = segment["first_read"] + 1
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
    table = decay_table(program, 20.0)
    assert settle_time(table, program.sleeps[0], VDD) == pytest.approx(38.0, abs=0.1)


def test_a_rail_that_never_settles_fails():
    from wake import settle_time
    program, _ = wake_program()
    table = decay_table(program, 10 * (program.sleeps[0].fall_ns - program.sleeps[0].rise_ns))
    with pytest.raises(measure.MeasureError, match="did not fall"):
        settle_time(table, program.sleeps[0], VDD)


def cell_samples(program, segments, untaken=()):
    """Both nodes of every cell at the end of each segment, as the program leaves them with untaken writes skipped."""
    cycles = list(program.cycles)
    for index in untaken:
        cycles[index] = dataclasses.replace(cycles[index], taken=False)
    _, states = st.replay(dataclasses.replace(program, cycles=cycles))
    samples = {}
    for number, segment in enumerate(segments):
        for (row, column), value in states[segment["last_read"] + 1].items():
            samples[f"cell_wake{number}_{row}_{column}_q"] = VDD * value
            samples[f"cell_wake{number}_{row}_{column}_qb"] = VDD * (1 - value)
    return samples


def either_write(segments):
    writes = [segment["either_write"] for segment in segments if segment["either_write"] is not None]
    assert len(writes) == 1
    return writes[0]


def test_the_write_near_the_edge_may_run_or_not():
    program, segments = wake_program()
    write = either_write(segments)
    for untaken, outcome in (((), "ran, new word"), ((write,), "did not run, old word")):
        kept, log = retention(cell_samples(program, segments, untaken), program, segments, VDD)
        assert kept == [256, 256, 256]
        assert outcome in log[0]


def test_the_write_near_the_edge_may_not_leave_a_mix():
    program, segments = wake_program()
    write = either_write(segments)
    number = next(n for n, segment in enumerate(segments) if segment["either_write"] == write)
    cycle = program.cycles[write]
    samples = cell_samples(program, segments)
    row, column = cycle.row, st.array_column(0, cycle.column)
    for tag in range(number, len(segments)):
        for side in ("q", "qb"):
            name = f"cell_wake{tag}_{row}_{column}_{side}"
            samples[name] = VDD - samples[name]
    kept, log = retention(samples, program, segments, VDD)
    assert "mix" in log[0]
    assert kept[number] == 255 and min(kept) == 255


def test_an_old_word_that_turns_new_later_is_a_loss():
    program, segments = wake_program()
    write = either_write(segments)
    samples = cell_samples(program, segments, (write,))
    later = cell_samples(program, segments)
    last = len(segments) - 1
    samples.update({name: value for name, value in later.items() if name.startswith(f"cell_wake{last}_")})
    kept, _ = retention(samples, program, segments, VDD)
    assert kept[last] == 256 - st.BITS


def test_the_entry_near_the_edge_is_inside_the_old_window_and_every_sleep_is_long_enough():
    from gen_decks import WAKE_SLEEP_NS
    program, segments = wake_program()
    write = either_write(segments)
    entry = next(sleep.rise_ns for sleep in program.sleeps if sleep.rise_ns < program.edge(write) + 1.0
                 and sleep.rise_ns > program.edge(write) - 2.0)
    assert -1.5 <= entry - program.edge(write) <= 0.1
    assert all(sleep.fall_ns - sleep.rise_ns >= WAKE_SLEEP_NS for sleep in program.sleeps)
