#!/usr/bin/env python3
"""Write margin: wordline fall at 50 % less the completed flip of the slowest written cell."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import stimulus as st  # noqa: E402
from read import clock_edge  # noqa: E402
from gen_decks import write_program  # noqa: E402


def flip_time(time, rising, falling, vdd, start, stop):
    """When the rising node has passed 90 % and the falling one 10 %, or None."""
    up = measure.last_crossing(time, rising, 0.9 * vdd, +1, start, stop)
    down = measure.last_crossing(time, falling, 0.1 * vdd, -1, start, stop)
    if up is None or down is None:
        return None
    if measure.value_at(time, rising, stop) < 0.9 * vdd or measure.value_at(time, falling, stop) > 0.1 * vdd:
        return None
    return max(up, down)


def margins(table, program, vdd):
    """Margin of every written cell, in ns; a write that never completes counts to the next edge."""
    time = table["time"]
    results = []
    for index, cycle in enumerate(program.cycles):
        if not (cycle.ce and cycle.we):
            continue
        edge = clock_edge(table, program.edge(index), vdd)
        stop = program.edge(index + 1)
        wordline = measure.column(table, f"v(xm.wl{cycle.row})")
        fall = measure.first_crossing(time, wordline, vdd / 2, -1, edge, stop)
        if fall is None:
            raise measure.MeasureError(f"wordline {cycle.row} did not fall in cycle {index}")
        for bit, value in enumerate(st.word_bits(cycle.data)):
            column = st.array_column(bit, cycle.column)
            q = measure.column(table, f"v({st.cell_node(cycle.row, column, 'q')})")
            qb = measure.column(table, f"v({st.cell_node(cycle.row, column, 'qb')})")
            rising, falling = (q, qb) if value else (qb, q)
            done = flip_time(time, rising, falling, vdd, edge, stop)
            margin = fall - (done if done is not None else stop)
            results.append((index, bit, margin))
    if not results:
        raise measure.MeasureError("the program has no write")
    return results


def main():
    vdd = measure.supply()
    table = measure.load_table(os.path.join(measure.run_folder(), "write.txt"))
    results = margins(table, write_program(), vdd)
    worst = min(results, key=lambda item: item[2])
    print(f"slowest write: cycle {worst[0]}, bit {worst[1]}")
    measure.report("margin_ns", worst[2])


if __name__ == "__main__":
    measure.run(main, "write")
