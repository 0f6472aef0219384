#!/usr/bin/env python3
"""Retention leakage: mean VDD pin current over the last 100 ns of the sleep."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from gen_decks import LEAK_SLEEP_NS, LEAK_WINDOW_NS, leak_program  # noqa: E402


def mean_current(table, name, start, stop):
    time = table["time"]
    current = -measure.column(table, name)
    return measure.integral(time, current, start, stop) / (stop - start)


def leakage(table, stop):
    """Mean macro and input driver currents in uA over the window that ends at stop."""
    if not np.isclose(table["time"][-1], stop, atol=1.0):
        raise measure.MeasureError(f"the run ends at {table['time'][-1]} ns, not at {stop} ns")
    start = stop - LEAK_WINDOW_NS
    return (mean_current(table, "i(vsupply)", start, stop) * 1e6,
            mean_current(table, "i(vdrive)", start, stop) * 1e6)


def main():
    table = measure.load_table(os.path.join(measure.run_folder(), "leak.txt"))
    _, rise = leak_program()
    macro, drivers = leakage(table, rise + LEAK_SLEEP_NS)
    measure.report("retention_ua", macro)
    measure.report("drivers_ua", drivers)


if __name__ == "__main__":
    measure.run(main, "leak")
