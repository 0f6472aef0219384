#!/usr/bin/env python3
"""Read energy from the VDD pin, per cycle, with each line of the read energy budget."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import stimulus as st  # noqa: E402
from read import clock_edge  # noqa: E402
from gen_decks import access_current, energy_program  # noqa: E402

BRANCH_OHMS = 0.5  # the supply branch resistors of spice/volrin.spice
WINDOW_LEAD_NS = 0.5  # each cycle's window opens this long before its CLK edge

# Lines of the read energy budget in pJ, tt, 1.8 V, 100 MHz
BUDGETS_PJ = {
    "control": 0.45,
    "row_decoder": 0.50,
    "half_selected": 0.30,
    "read_path": 0.15,
    "amplifiers": 0.20,
    "array": 0.0,
    "power_switch": 0.0,
}
CELL_CHARGE_BUDGET_FC = 14.0


def windows(table, program, vdd):
    """One window per read after the first, from CLK edge to CLK edge, with its cycle index."""
    reads = [index for index, cycle in enumerate(program.cycles) if cycle.ce and not cycle.we]
    spans = []
    for index in reads[1:]:
        start = clock_edge(table, program.edge(index), vdd) - WINDOW_LEAD_NS
        stop = clock_edge(table, program.edge(index + 1), vdd) - WINDOW_LEAD_NS
        spans.append((index, start, stop))
    if not spans:
        raise measure.MeasureError("the program has fewer than two reads")
    return spans


def branch_current(table, high, low):
    return (measure.column(table, f"v({high})") - measure.column(table, f"v({low})")) / BRANCH_OHMS


def half_selected_cells(cycle):
    """(row, array column) of the twelve cells on the read row outside the selected columns."""
    return [(cycle.row, column) for column in range(st.COLUMNS) if column % st.BITS != cycle.column]


def cell_current(table, row, column):
    return sum(abs(measure.column(table, access_current(row, column, side).lower())) for side in ("xal", "xar"))


def sae_rise(table, start, stop, vdd):
    rise = measure.first_crossing(table["time"], measure.column(table, "v(xm.sae)"), vdd / 2, +1, start, stop)
    if rise is None:
        raise measure.MeasureError(f"SAE did not rise between {start:.2f} and {stop:.2f} ns")
    return rise


def energies(table, program, vdd):
    """Mean energy per read cycle in pJ, total and by budget line, and the largest half-selected cell charge in fC."""
    time = table["time"]
    pin = -measure.column(table, "i(vsupply)")
    branches = {
        "control": branch_current(table, "xm.vddp", "xm.vddp_control"),
        "row_decoder": branch_current(table, "xm.vddp", "xm.vddp_decoder"),
        "array": branch_current(table, "vdd_macro", "xm.vdd_array"),
    }
    slices = sum(branch_current(table, "xm.vddp", f"xm.vddp_slice{bit}")
                 + branch_current(table, "vdd_macro", f"xm.vdd_slice{bit}") for bit in range(st.BITS))
    spans = windows(table, program, vdd)

    def energy(current, start, stop):
        return measure.integral(time, current, start, stop) * vdd * 1e3

    lines = {name: 0.0 for name in BUDGETS_PJ}
    total = 0.0
    largest_charge = 0.0
    for index, start, stop in spans:
        total += energy(pin, start, stop)
        for name, current in branches.items():
            lines[name] += energy(current, start, stop)
        sense = sae_rise(table, start, stop, vdd)
        half_selected = 0.0
        for row, column in half_selected_cells(program.cycles[index]):
            current = cell_current(table, row, column)
            half_selected += energy(current, start, stop)
            largest_charge = max(largest_charge, measure.integral(time, current, start, stop) * 1e6)
        lines["half_selected"] += half_selected
        lines["read_path"] += energy(slices, start, sense) - half_selected
        lines["amplifiers"] += energy(slices, sense, stop)
    count = len(spans)
    lines = {name: value / count for name, value in lines.items()}
    total /= count
    lines["power_switch"] = total - sum(value for name, value in lines.items() if name != "power_switch")
    return total, lines, largest_charge


def main():
    vdd = measure.supply()
    table = measure.load_table(os.path.join(measure.run_folder(), "energy.txt"))
    total, lines, charge = energies(table, energy_program(), vdd)
    for name, value in lines.items():
        print(f"line {name}: {value:.3f} pJ against a budget of {BUDGETS_PJ[name]:.2f} pJ")
        measure.report(f"{name}_pj", value)
    print(f"largest half-selected cell charge: {charge:.2f} fC against {CELL_CHARGE_BUDGET_FC:.0f} fC")
    measure.report("cell_charge_fc", charge)
    measure.report("read_pj", total)


if __name__ == "__main__":
    measure.run(main, "energy")
