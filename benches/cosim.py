#!/usr/bin/env python3
"""Counts the march operations of the co-simulation that the macro and the controller got right."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import stimulus as st  # noqa: E402
from gen_decks import (COSIM_DRIVEN, COSIM_TEST_RISE_NS, COSIM_USER_READ, COSIM_USER_WORD,  # noqa: E402
                       cosim_operations)

CELL_SAMPLE_BEFORE_NS = 0.3

# A read's amplifier must split S and SB by this much, in the direction of its
# data, between SAE rising and half a period after the edge. In passing read
# testbench runs at tt, ss_cold, sf_hot, fs_cold and ff_hot the split stayed
# below 0.1 V at SAE and regenerated to 0.48 V or more, so 0.3 V tells a
# regenerated amplifier from one that only carries the cell's signal.
AMPLIFIER_SPLIT_V = 0.3


def vector(table, node):
    return measure.column(table, f"v({node.lower()})")


def edges(table, vdd):
    """Rising CLK edges at the macro's pin."""
    return measure.crossings(table["time"], vector(table, "CLK"), vdd / 2, +1)


def pin_level(table, node, at, vdd):
    return measure.logic(measure.value_at(table["time"], vector(table, node), at), vdd)


def taken(table, vdd):
    """(edge time, Cycle) of every edge with CE high at the macro; None for a pin between levels."""
    found = []
    for edge in edges(table, vdd):
        levels = {name: pin_level(table, name, edge, vdd) for name in COSIM_DRIVEN}
        if levels["CE"] == 0:
            continue
        if None in levels.values():
            found.append((edge, None))
            continue
        address = sum(levels[f"A{bit}"] << bit for bit in range(6))
        data = sum(levels[f"D{bit}"] << bit for bit in range(st.BITS))
        cycle = st.Cycle(ce=True, we=bool(levels["WE"]), address=address, data=data if levels["WE"] else 0)
        found.append((edge, None if levels["SLEEP"] else cycle))
    return found


def same(issued, expected):
    return issued is not None and (issued.we, issued.address, issued.data) == (expected.we, expected.address,
                                                                              expected.data)


def word_cells(table, word, at, vdd):
    """The word's value from both nodes of its four cells, or None where a node is off its level."""
    value = 0
    for bit in range(st.BITS):
        column = st.array_column(bit, word & 3)
        q = measure.logic(measure.value_at(table["time"], vector(table, st.cell_node(word >> 2, column, "q")), at), vdd)
        qb = measure.logic(measure.value_at(table["time"], vector(table, st.cell_node(word >> 2, column, "qb")), at),
                           vdd)
        if q is None or qb is None or q == qb:
            return None
        value |= q << bit
    return value


def sae_rise(table, edge, vdd):
    return measure.first_crossing(table["time"], vector(table, "xm.sae"), vdd / 2, +1, edge,
                                  edge + st.PERIOD_NS / 2)


def amplifier_splits(table, edge, word, vdd):
    """Per bit, the largest and the smallest V(S) - V(SB) after SAE, taken positive for the data's polarity.

    A 1 leaves S high and SB low, because the cell then draws its current from
    the BLB side and the conveyor delivers less to SB. Returns None if SAE
    does not rise within the access.
    """
    rise = sae_rise(table, edge, vdd)
    if rise is None:
        return None
    time = table["time"]
    inside = (time >= rise) & (time <= edge + st.PERIOD_NS / 2)
    if not np.any(inside):
        raise measure.MeasureError(f"no samples after SAE at {rise:.1f} ns")
    splits = []
    for bit in range(st.BITS):
        split = vector(table, f"xm.xslice{bit}.s")[inside] - vector(table, f"xm.xslice{bit}.sb")[inside]
        if not (word >> bit) & 1:
            split = -split
        splits.append((float(split.max()), float(split.min())))
    return splits


def amplifier_fault(splits):
    """Why a read's amplifiers did not resolve to its data, or None."""
    if splits is None:
        return "SAE does not rise"
    for bit, (largest, smallest) in enumerate(splits):
        if smallest <= -AMPLIFIER_SPLIT_V:
            return f"amplifier {bit} resolves the wrong way ({smallest:.2f} V)"
        if largest < AMPLIFIER_SPLIT_V:
            return f"amplifier {bit} splits only {largest:.2f} V"
    return None


def user_read(table, issued, vdd):
    """The smallest amplifier split of the read before the test; a wrong or missing read is an error."""
    edge_times = edges(table, vdd)
    if not issued or not same(issued[0][1], COSIM_USER_READ) or issued[0][0] >= COSIM_TEST_RISE_NS:
        found = f"{issued[0][1]} at {issued[0][0]:.1f} ns" if issued else "nothing"
        raise measure.MeasureError(f"the user read before the test is missing, the macro took {found}")
    edge = issued[0][0]
    following = edge_times[edge_times > edge + st.PERIOD_NS / 2]
    if not following.size:
        raise measure.MeasureError("the user read has no following edge")
    bits = [pin_level(table, f"Q{bit}", following[0], vdd) for bit in range(st.BITS)]
    if bits != [(COSIM_USER_WORD >> bit) & 1 for bit in range(st.BITS)]:
        raise measure.MeasureError(f"the user read gives Q = {bits} (Q0 first) at {following[0]:.1f} ns")
    splits = amplifier_splits(table, edge, COSIM_USER_WORD, vdd)
    fault = amplifier_fault(splits)
    if fault:
        raise measure.MeasureError(f"the user read: {fault}")

    first_read = 1 + next(index for index, (_, cycle) in enumerate(cosim_operations()) if not cycle.we)
    if first_read >= len(issued):
        raise measure.MeasureError("the march's first read is not issued")
    at = issued[first_read][0]
    if [pin_level(table, f"Q{bit}", at, vdd) for bit in range(st.BITS)] != bits:
        raise measure.MeasureError(f"Q does not hold the user read's word until the march's first read at {at:.1f} ns")
    return min(largest for largest, _ in splits)


def fail_rises(table, vdd):
    """True where the controller's FAIL leaves low at any time after reset is released."""
    time = table["time"]
    released = measure.first_crossing(time, vector(table, "rst_n"), vdd / 2, +1, time[0], time[-1])
    if released is None:
        raise measure.MeasureError("RST_N is never released")
    after = vector(table, "fail")[time >= released]
    return bool(np.any(after >= 0.2 * vdd))


def checks(table, vdd):
    """Passed operations, a line for each one that failed, and the smallest amplifier split of any read.

    The user read before the test must pass, or the run is an error.
    """
    expected = cosim_operations()
    issued = taken(table, vdd)
    smallest_split = user_read(table, issued, vdd)
    issued = issued[1:]
    time = table["time"]
    edge_times = edges(table, vdd)
    words = {}
    cells = st.initial_cells(st.Program([cycle for _, cycle in expected]))
    for index, (_, cycle) in enumerate(expected):
        cells, word = st.apply(cells, cycle)
        if word is not None:
            words[index] = word

    # ELEMENT ENDS
    # Cells are read just before the edge that follows an element's last operation.
    ends = {}
    for index, (element, _) in enumerate(expected):
        last = index + 1 == len(expected) or expected[index + 1][0] != element
        if last and index < len(issued):
            following = edge_times[edge_times > issued[index][0] + st.PERIOD_NS / 2]
            if following.size and following[0] - CELL_SAMPLE_BEFORE_NS <= time[-1]:
                ends[element] = following[0] - CELL_SAMPLE_BEFORE_NS

    failed = fail_rises(table, vdd)
    passed, misses = 0, []
    for index, (element, cycle) in enumerate(expected):
        name = f"{'w' if cycle.we else 'r'}{cycle.data if cycle.we else words[index]:x}@{cycle.address}"
        if index >= len(issued):
            misses.append(f"{name}: not issued")
            continue
        edge, actual = issued[index]
        if not same(actual, cycle):
            misses.append(f"{name}: issued as {actual} at {edge:.1f} ns")
            continue
        if cycle.we:
            at = ends.get(element)
            if at is None:
                misses.append(f"{name}: element {element} does not end within the run")
                continue
            value = word_cells(table, cycle.address, at, vdd)
            if value != cycle.data:
                misses.append(f"{name}: cells hold {value} at {at:.1f} ns")
                continue
        else:
            following = edge_times[edge_times > edge + st.PERIOD_NS / 2]
            if not following.size:
                misses.append(f"{name}: no compare edge within the run")
                continue
            bits = [pin_level(table, f"Q{bit}", following[0], vdd) for bit in range(st.BITS)]
            if None in bits or sum(bit << position for position, bit in enumerate(bits)) != words[index]:
                misses.append(f"{name}: Q reads {bits} (Q0 first) at {following[0]:.1f} ns")
                continue
            splits = amplifier_splits(table, edge, words[index], vdd)
            if splits is not None:
                smallest_split = min(smallest_split, min(largest for largest, _ in splits))
            fault = amplifier_fault(splits)
            if fault:
                misses.append(f"{name}: {fault} at {edge:.1f} ns")
                continue
            if failed:
                misses.append(f"{name}: FAIL rose")
                continue
        passed += 1
    return passed, misses, smallest_split


def main():
    folder = measure.run_folder()
    vdd = measure.supply()
    table = measure.load_table(os.path.join(folder, "cosim.txt"))
    passed, misses, smallest_split = checks(table, vdd)
    for line in misses[:20]:
        print(f"miss {line}")
    measure.report("ops_passed", passed, 3)
    measure.report("amplifier_split_v", smallest_split, 3)


if __name__ == "__main__":
    measure.run(main, "cosim")
