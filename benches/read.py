#!/usr/bin/env python3
"""Read access time, CLK at 50 % to the last Q bit at 50 %, from the read testbench."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import stimulus as st  # noqa: E402
from gen_decks import (Q_SAMPLE_BEFORE_NS, SHARE_ADDRESS, SHARE_INJECT_UA, access_current,  # noqa: E402
                       read_program, share_cycles)

EDGE_SEARCH_NS = 1.0
SAMPLE_BEFORE_SAE_NS = 0.02  # the amplifier starts to regenerate at SAE


def clock_edge(table, nominal, vdd):
    edge = measure.first_crossing(table["time"], measure.column(table, "v(clk)"), vdd / 2, +1,
                                  nominal - EDGE_SEARCH_NS, nominal + EDGE_SEARCH_NS)
    if edge is None:
        raise measure.MeasureError(f"no rising CLK edge near {nominal} ns")
    return edge


def repeated_read(program):
    """The injected read of the share measurement, which repeats the word of the read before it."""
    return share_cycles(program)[1]


def access_times(table, program, vdd):
    """Access time of every read after the first; a wrong or unsettled word is an error.

    A read that returns the word of the read before it leaves Q still, so its
    access cannot be timed and it is an error, except for the injected read
    of the share measurement, which is checked but not timed.
    """
    words, _ = st.replay(program)
    previous = None
    times = []
    for index, word in sorted(words.items()):
        edge = clock_edge(table, program.edge(index), vdd)
        sample = program.edge(index + 1) - Q_SAMPLE_BEFORE_NS
        latest = None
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
            latest = crossing if latest is None else max(latest, crossing)
        if previous is not None and latest is None and index != repeated_read(program):
            raise measure.MeasureError(f"the read in cycle {index} returns the word of the read before it, "
                                       "so Q does not switch and its access is not timed")
        if latest is not None:
            times.append((index, latest - edge))
        previous = word
    if not times:
        raise measure.MeasureError("the program has fewer than two reads")
    return times


def sae_rise(table, program, index, vdd):
    rise = measure.first_crossing(table["time"], measure.column(table, "v(xm.sae)"), vdd / 2, +1,
                                  program.edge(index), program.edge(index + 1))
    if rise is None:
        raise measure.MeasureError(f"SAE did not rise in cycle {index}")
    return rise


def reads(program):
    return [index for index, cycle in enumerate(program.cycles[:-1]) if cycle.ce and not cycle.we]


def bitline_lows(table, program, vdd):
    """Lowest unselected bitline over each read cycle, and lowest selected bitline at SAE, in V."""
    time = table["time"]
    unselected, selected = None, None
    for index in reads(program):
        column = program.cycles[index].column
        start, stop = program.edge(index), program.edge(index + 1)
        inside = (time >= start) & (time < stop)
        at = sae_rise(table, program, index, vdd) - SAMPLE_BEFORE_SAE_NS
        for array_column in range(st.COLUMNS):
            for side in ("bl", "blb"):
                values = measure.column(table, f"v(xm.{side}{array_column})")
                if array_column % st.BITS == column:
                    low = measure.value_at(time, values, at)
                    selected = low if selected is None else min(selected, low)
                else:
                    low = float(values[inside].min())
                    unselected = low if unselected is None else min(unselected, low)
    if unselected is None:
        raise measure.MeasureError("the program has no read")
    return unselected, selected


def amplifier_input(table, program, index, bit, vdd):
    time = table["time"]
    at = sae_rise(table, program, index, vdd) - SAMPLE_BEFORE_SAE_NS
    s = measure.value_at(time, measure.column(table, f"v(xm.xslice{bit}.s)"), at)
    sb = measure.value_at(time, measure.column(table, f"v(xm.xslice{bit}.sb)"), at)
    return s - sb, at


def shares(table, program, vdd):
    """Share of the selected cell's current difference that reaches each amplifier at SAE.

    The injected read moves V(S) - V(SB) by the injected current times the
    amplifier's input impedance, and the plain read's V(S) - V(SB) over that
    impedance is the current difference that the conveyor delivered.
    """
    plain, injected = share_cycles(program)
    for index in (plain, injected):
        cycle = program.cycles[index]
        if not cycle.ce or cycle.we or cycle.address != SHARE_ADDRESS:
            raise measure.MeasureError(f"cycle {index} is not a read of the share address")
    time = table["time"]
    row = SHARE_ADDRESS >> 2
    result = []
    for bit in range(st.BITS):
        signal, at = amplifier_input(table, program, plain, bit, vdd)
        moved, _ = amplifier_input(table, program, injected, bit, vdd)
        step = abs(moved - signal)
        if step <= 0.0:
            raise measure.MeasureError(f"the injected current did not move slice {bit}'s amplifier inputs")
        impedance = step / (SHARE_INJECT_UA * 1e-6)
        column = st.array_column(bit, SHARE_ADDRESS & 3)
        left = abs(measure.value_at(time, measure.column(table, access_current(row, column, "xal").lower()), at))
        right = abs(measure.value_at(time, measure.column(table, access_current(row, column, "xar").lower()), at))
        difference = abs(left - right)
        if difference <= 0.0:
            raise measure.MeasureError(f"the selected cell of slice {bit} draws no current difference at SAE")
        result.append(abs(signal) / impedance / difference)
    return result


def cell_misses(samples, program, vdd):
    """Cell nodes at the end of the run that differ from the replayed program."""
    _, states = st.replay(program)
    misses = []
    for (row, column), value in states[-1].items():
        for side, target in (("q", value), ("qb", 1 - value)):
            name = f"cell_end_{row}_{column}_{side}"
            if name not in samples:
                raise measure.MeasureError(f"sample {name} is missing")
            if measure.logic(samples[name], vdd) != target:
                misses.append(name)
    return misses


def main():
    vdd = measure.supply()
    program = read_program()
    table = measure.load_table(os.path.join(measure.run_folder(), "read.txt"))
    samples = measure.load_samples(os.path.join(measure.run_folder(), "run.log"))
    misses = cell_misses(samples, program, vdd)
    if misses:
        raise measure.MeasureError(f"{len(misses)} cell nodes differ from the program at the end, first {misses[0]}")
    times = access_times(table, program, vdd)
    for index, value in times:
        print(f"read in cycle {index}: {value:.3f} ns")
    print(f"read in cycle {repeated_read(program)}: repeats its word for the share measurement, not timed")
    unselected, selected = bitline_lows(table, program, vdd)
    measure.report("unselected_bitline_v", unselected)
    measure.report("selected_bitline_v", selected)
    for bit, share in enumerate(shares(table, program, vdd)):
        print(f"slice {bit}: {100 * share:.1f} % of the cell current difference at the amplifier")
    measure.report("share_pct", 100 * min(shares(table, program, vdd)))
    measure.report("access_ns", max(value for _, value in times))


if __name__ == "__main__":
    measure.run(main, "read")
