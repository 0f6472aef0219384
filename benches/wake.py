#!/usr/bin/env python3
"""Wake time after each sleep of the wake testbench, and the cells retained through them."""
import dataclasses
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import stimulus as st  # noqa: E402
from gen_decks import Q_SAMPLE_BEFORE_NS, wake_program  # noqa: E402

SETTLED_SHARE = 0.05  # VDDP counts as discharged below this share of VDD


def read_result(table, program, index, word, vdd):
    """Whether the read is right, and the last Q crossing toward its word, or None."""
    time = table["time"]
    edge, sample = program.edge(index), program.edge(index + 1) - Q_SAMPLE_BEFORE_NS
    right, latest = True, None
    for bit in range(st.BITS):
        q = measure.column(table, f"v(q{bit})")
        target = (word >> bit) & 1
        if measure.logic(measure.value_at(time, q, sample), vdd) != target:
            right = False
            continue
        crossing = measure.last_crossing(time, q, vdd / 2, +1 if target else -1, edge, sample)
        if crossing is not None:
            latest = crossing if latest is None else max(latest, crossing)
    return right, latest


def wake_time(table, program, segment, words, vdd):
    """Release to the valid Q of the first read that it and every later read get right."""
    time = table["time"]
    release = measure.first_crossing(time, measure.column(table, "v(sleep)"), vdd / 2, -1,
                                     segment["release_ns"] - 1.0, segment["release_ns"] + 1.0)
    if release is None:
        raise measure.MeasureError(f"SLEEP did not fall near {segment['release_ns']} ns")
    reads = [index for index in range(segment["first_read"], segment["last_read"] + 1) if index in words]
    results = [read_result(table, program, index, words[index], vdd) for index in reads]
    first = None
    for position in range(len(reads) - 1, -1, -1):
        if not results[position][0]:
            break
        first = position
    if first is None or first == len(reads) - 1:
        raise measure.MeasureError(f"no run of correct reads after the release at {release:.1f} ns")
    accesses = [latest - program.edge(index) for index, (_, latest) in zip(reads, results)
                if latest is not None]
    latest = results[first][1]
    if latest is None:
        latest = program.edge(reads[first]) + max(accesses)
    return latest - release


def settle_time(table, sleep, vdd):
    """SLEEP rise to VDDP below SETTLED_SHARE of the supply; the sleep must be long enough for it."""
    time = table["time"]
    vddp = measure.column(table, "v(xm.vddp)")
    settled = measure.first_crossing(time, vddp, SETTLED_SHARE * vdd, -1, sleep.rise_ns, sleep.fall_ns)
    if settled is None:
        raise measure.MeasureError(f"VDDP did not fall below {SETTLED_SHARE * vdd:.2f} V in the sleep "
                                   f"from {sleep.rise_ns:.1f} ns, so the wake starts from a partly charged rail")
    return settled - sleep.rise_ns


def stored_word(samples, tag, address, vdd):
    """The word in the four cells of address, or None where a cell's nodes are not at opposite levels."""
    row, column = address >> 2, address & 3
    word = 0
    for bit in range(st.BITS):
        names = [f"cell_{tag}_{row}_{st.array_column(bit, column)}_{side}" for side in ("q", "qb")]
        for name in names:
            if name not in samples:
                raise measure.MeasureError(f"sample {name} is missing")
        q, qb = (measure.logic(samples[name], vdd) for name in names)
        if q is None or qb is None or q == qb:
            return None
        word |= q << bit
    return word


def without(program, index):
    """The program with the access of cycle index not taken."""
    cycles = list(program.cycles)
    cycles[index] = dataclasses.replace(cycles[index], taken=False)
    return dataclasses.replace(program, cycles=cycles)


def retained(samples, tag, cells, vdd):
    count = 0
    for (row, column), value in cells.items():
        names = [f"cell_{tag}_{row}_{column}_{side}" for side in ("q", "qb")]
        for name in names:
            if name not in samples:
                raise measure.MeasureError(f"sample {name} is missing")
        q, qb = (measure.logic(samples[name], vdd) for name in names)
        count += int(q == value and qb == 1 - value)
    return count


def retention(samples, program, segments, vdd):
    """Bits retained through each sleep, and a line for each write at an entry that may not have run.

    Such a write must leave its four cells holding the new word or the old
    one whole; whichever it left is expected there from then on.
    """
    stored, kept, log = program, [], []
    for number, segment in enumerate(segments):
        tag = f"wake{number}"
        write = segment.get("either_write")
        if write is not None:
            cycle = stored.cycles[write]
            old = st.apply(st.replay(stored)[1][write], dataclasses.replace(cycle, we=False))[1]
            found = stored_word(samples, tag, cycle.address, vdd)
            outcome = {cycle.data: "ran, new word", old: "did not run, old word"}.get(found, "left a mix")
            log.append(f"sleep {number}: the write in cycle {write} at the entry {outcome}")
            if found == old:
                stored = without(stored, write)
        _, states = st.replay(stored)
        kept.append(retained(samples, tag, states[segment["last_read"] + 1], vdd))
    return kept, log


def main():
    vdd = measure.supply()
    folder = measure.run_folder()
    table = measure.load_table(os.path.join(folder, "wake.txt"))
    samples = measure.load_samples(os.path.join(folder, "run.log"))
    program, segments = wake_program()
    words, _ = st.replay(program)
    settling = [settle_time(table, sleep, vdd) for sleep in program.sleeps]
    times = [wake_time(table, program, segment, words, vdd) for segment in segments]
    kept, log = retention(samples, program, segments, vdd)
    for line in log:
        print(line)
    for number, (time, bits) in enumerate(zip(times, kept)):
        print(f"sleep {number}: wake {time:.2f} ns, {bits} bits retained")
    measure.report("vddp_settle_ns", max(settling))
    measure.report("wake_ns", max(times))
    measure.report("bits_retained", min(kept), 6)


if __name__ == "__main__":
    measure.run(main, "wake")
