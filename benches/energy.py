#!/usr/bin/env python3
"""Read energy from the VDD pin, per cycle, with each block's share beside its budget."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from read import clock_edge  # noqa: E402
from gen_decks import energy_program  # noqa: E402

BRANCH_OHMS = 0.5  # the supply branch resistors of spice/volrin.spice
WINDOW_LEAD_NS = 0.5  # each cycle's window opens this long before its CLK edge

# Budget of each block in pJ, summed from the lines of the read energy budget
BUDGETS_PJ = {
    "control": 0.25 + 0.30 + 0.10,
    "row_decoder": 0.08 + 0.25,
    "bit_slices": 0.25 + 0.35 + 0.20,
    "array": 0.0,
    "power_switch": 0.0,
}


def windows(table, program, vdd):
    """One window per read after the first, from CLK edge to CLK edge."""
    reads = [index for index, cycle in enumerate(program.cycles) if cycle.ce and not cycle.we]
    spans = []
    for index in reads[1:]:
        start = clock_edge(table, program.edge(index), vdd) - WINDOW_LEAD_NS
        stop = clock_edge(table, program.edge(index + 1), vdd) - WINDOW_LEAD_NS
        spans.append((start, stop))
    if not spans:
        raise measure.MeasureError("the program has fewer than two reads")
    return spans


def branch_current(table, high, low):
    return (measure.column(table, f"v({high})") - measure.column(table, f"v({low})")) / BRANCH_OHMS


def energies(table, program, vdd):
    """Mean energy per read cycle in pJ: the total and each block's."""
    time = table["time"]
    pin = -measure.column(table, "i(vsupply)")
    currents = {
        "control": branch_current(table, "xm.vddp", "xm.vddp_control"),
        "row_decoder": branch_current(table, "xm.vddp", "xm.vddp_decoder"),
        "bit_slices": sum(branch_current(table, "xm.vddp", f"xm.vddp_slice{bit}")
                          + branch_current(table, "vdd_macro", f"xm.vdd_slice{bit}") for bit in range(4)),
        "array": branch_current(table, "vdd_macro", "xm.vdd_array"),
    }
    spans = windows(table, program, vdd)

    def per_cycle(current):
        return sum(measure.integral(time, current, start, stop) for start, stop in spans) / len(spans) * vdd * 1e3

    total = per_cycle(pin)
    blocks = {name: per_cycle(current) for name, current in currents.items()}
    blocks["power_switch"] = total - sum(blocks.values())
    return total, blocks


def main():
    vdd = measure.supply()
    table = measure.load_table(os.path.join(measure.run_folder(), "energy.txt"))
    total, blocks = energies(table, energy_program(), vdd)
    for name, value in blocks.items():
        print(f"block {name}: {value:.3f} pJ against a budget of {BUDGETS_PJ[name]:.2f} pJ")
        measure.report(f"{name}_pj", value)
    measure.report("read_pj", total)


if __name__ == "__main__":
    measure.run(main, "energy")
