#!/usr/bin/env python3
"""Wake time after each sleep of the wake testbench, and the cells retained through them."""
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


def main():
    vdd = measure.supply()
    folder = measure.run_folder()
    table = measure.load_table(os.path.join(folder, "wake.txt"))
    samples = measure.load_samples(os.path.join(folder, "run.log"))
    program, segments = wake_program()
    words, states = st.replay(program)
    times, kept = [], []
    settling = [settle_time(table, sleep, vdd) for sleep in program.sleeps]
    for number, segment in enumerate(segments):
        times.append(wake_time(table, program, segment, words, vdd))
        kept.append(retained(samples, f"wake{number}", states[segment["last_read"] + 1], vdd))
        print(f"sleep {number}: wake {times[-1]:.2f} ns, {kept[-1]} bits retained")
    measure.report("vddp_settle_ns", max(settling))
    measure.report("wake_ns", max(times))
    measure.report("bits_retained", min(kept), 6)


if __name__ == "__main__":
    measure.run(main, "wake")
