#!/usr/bin/env python3
"""Read access time, CLK at 50 % to the last Q bit at 50 %, from the read testbench."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import stimulus as st  # noqa: E402
from gen_decks import Q_SAMPLE_BEFORE_NS, conveyor_vectors, read_program  # noqa: E402

EDGE_SEARCH_NS = 1.0
HEADROOM_BEFORE_SAE_NS = 0.05


def clock_edge(table, nominal, vdd):
    edge = measure.first_crossing(table["time"], measure.column(table, "v(clk)"), vdd / 2, +1,
                                  nominal - EDGE_SEARCH_NS, nominal + EDGE_SEARCH_NS)
    if edge is None:
        raise measure.MeasureError(f"no rising CLK edge near {nominal} ns")
    return edge


def access_times(table, program, vdd):
    """Access time of every read after the first; a wrong or unsettled word is an error."""
    words, _ = st.replay(program)
    previous = None
    times = []
    for index, word in sorted(words.items()):
        edge = clock_edge(table, program.edge(index), vdd)
        sample = program.edge(index + 1) - Q_SAMPLE_BEFORE_NS
        latest = edge
        for bit in range(st.BITS):
            q = measure.column(table, f"v(q{bit})")
            target = (word >> bit) & 1
            seen = measure.logic(measure.value_at(table["time"], q, sample), vdd)
            if seen != target:
                raise measure.MeasureError(f"read in cycle {index} gave Q{bit} = {seen}, expected {target}")
            if previous is None or (previous >> bit) & 1 == target:
                continue
            crossing = measure.last_crossing(table["time"], q, vdd / 2, +1 if target else -1, edge, sample)
            if crossing is None:
                raise measure.MeasureError(f"Q{bit} did not switch in cycle {index}")
            latest = max(latest, crossing)
        if previous is not None:
            times.append((index, latest - edge))
        previous = word
    if not times:
        raise measure.MeasureError("the program has fewer than two reads")
    return times


def headroom(table, program, vdd):
    """Smallest |VDS| - |VDSAT| of the conveyor PMOS just before each SAE, in V."""
    time = table["time"]
    sae = measure.column(table, "v(xm.sae)")
    vectors = conveyor_vectors()
    pairs = list(zip(vectors[0::2], vectors[1::2]))
    smallest = None
    for index, cycle in enumerate(program.cycles[:-1]):
        if not cycle.ce or cycle.we:
            continue
        rise = measure.first_crossing(time, sae, vdd / 2, +1, program.edge(index), program.edge(index + 1))
        if rise is None:
            raise measure.MeasureError(f"SAE did not rise in cycle {index}")
        at = rise - HEADROOM_BEFORE_SAE_NS
        for vds, vdsat in pairs:
            value = (abs(measure.value_at(time, measure.column(table, vds.lower()), at))
                     - abs(measure.value_at(time, measure.column(table, vdsat.lower()), at)))
            smallest = value if smallest is None else min(smallest, value)
    if smallest is None:
        raise measure.MeasureError("the program has no read")
    return smallest


def main():
    vdd = measure.supply()
    program = read_program()
    table = measure.load_table(os.path.join(measure.run_folder(), "read.txt"))
    times = access_times(table, program, vdd)
    for index, value in times:
        print(f"read in cycle {index}: {value:.3f} ns")
    measure.report("headroom_mv", headroom(table, program, vdd) * 1e3)
    measure.report("access_ns", max(value for _, value in times))


if __name__ == "__main__":
    measure.run(main, "read")
