#!/usr/bin/env python3
"""Power-up from 0 V: time to idle, wordlines before the first access, the first write and reads, and standby."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import stimulus as st  # noqa: E402
from gen_decks import POWER_UP_READY_V, Q_SAMPLE_BEFORE_NS, power_up_program  # noqa: E402
from read import clock_edge  # noqa: E402

READY_BELOW_VDD_V = 0.01  # at ss_cold VDD itself is 1.62 V, so the level sits just under it
IDLE_BEFORE_EDGE_NS = 0.1
END_TOLERANCE_NS = 1.0
RAISED_SHARE = 0.2  # a wordline above this share of the corner's VDD counts as raised
WLEN_SHARE = 0.5  # WLEN counts as raised above this share of VDD at that instant
LINES = ["xm.wlen"] + [f"xm.wl{row}" for row in range(st.ROWS)]


def ready_time(table, vdd):
    """VDD at the macro passing POWER_UP_READY_V, or just under the corner's VDD where that is lower."""
    level = min(POWER_UP_READY_V, vdd - READY_BELOW_VDD_V)
    time = table["time"]
    crossing = measure.first_crossing(time, measure.column(table, "v(vdd_macro)"), level, +1, time[0], time[-1])
    if crossing is None:
        raise measure.MeasureError(f"VDD at the macro never reaches {level:.2f} V")
    return crossing, level


def first_access(table, program, vdd):
    """The first edge with CE high at which the periphery is idle, and when that idle began.

    Idle is HOLD below 20 % and IDLE above 80 % of VDD. Returns (cycle index,
    edge time, idle start).
    """
    time = table["time"]
    hold = measure.column(table, "v(xm.hold)")
    idle = (hold < 0.2 * vdd) & (measure.column(table, "v(xm.idle)") > 0.8 * vdd)
    for index, cycle in enumerate(program.cycles):
        if not cycle.ce:
            continue
        edge = clock_edge(table, program.edge(index), vdd)
        at = int(np.searchsorted(time, edge - IDLE_BEFORE_EDGE_NS))
        if not idle[at]:
            continue
        busy = np.nonzero(~idle[:at])[0]
        start = time[busy[-1] + 1] if busy.size else time[0]
        late = np.nonzero((time > start) & (hold >= 0.2 * vdd))[0]
        if late.size:
            raise measure.MeasureError(f"HOLD rises again at {time[late[0]]:.1f} ns, after the periphery was idle")
        return index, edge, float(start)
    raise measure.MeasureError("the periphery is not idle at any edge with CE high")


def raised_early(table, until, vdd):
    """Names of the lines that rise before until: a wordline past RAISED_SHARE of the corner's VDD,
    where a cell could start to flip, and WLEN past that and past WLEN_SHARE of the ramping VDD,
    a logic high.

    While VDD ramps, WLEN can float up a few hundred millivolts under HOLD, well below the
    decoder's threshold, and the wordline clamps hold the wordlines themselves.
    """
    before = table["time"] < until
    supply = measure.column(table, "v(vdd_macro)")[before]
    raised = []
    for name in LINES:
        level = np.maximum(WLEN_SHARE * supply, RAISED_SHARE * vdd) if name == "xm.wlen" else RAISED_SHARE * vdd
        if np.any(measure.column(table, f"v({name})")[before] > level):
            raised.append(name)
    return raised


def reads_right(table, program, first_write, vdd):
    """Q bits right in the reads from the first write on, and a line for each read."""
    words, right, lines = {}, 0, []
    for index in range(first_write, len(program.cycles)):
        cycle = program.cycles[index]
        if not cycle.ce:
            continue
        if cycle.we:
            words[cycle.address] = cycle.data
            continue
        if cycle.address not in words:
            raise measure.MeasureError(f"the read in cycle {index} reads a word that the program never wrote")
        at = program.edge(index + 1) - Q_SAMPLE_BEFORE_NS
        seen = [measure.logic(measure.value_at(table["time"], measure.column(table, f"v(q{bit})"), at), vdd)
                for bit in range(st.BITS)]
        expected = [(words[cycle.address] >> bit) & 1 for bit in range(st.BITS)]
        right += sum(int(a == b) for a, b in zip(seen, expected))
        lines.append(f"read in cycle {index}: Q = {seen}, expected {expected} (Q0 first)")
    if not lines:
        raise measure.MeasureError("the program has no read after its first write")
    return right, lines


def standby(samples, windows, end_ns):
    """Mean VDD current in uA over each standby window, from the charges that the deck measured."""
    if abs(end_ns - max(end for _, end in windows.values())) > END_TOLERANCE_NS:
        raise measure.MeasureError(f"the run ends at {end_ns:.1f} ns, before its standby windows")
    currents = {}
    for name, (start, end) in windows.items():
        if name not in samples:
            raise measure.MeasureError(f"charge {name} is missing")
        currents[name] = -samples[name] / ((end - start) * 1e-9) * 1e6
    return currents


def figures(table, program, first_write, vdd):
    """Idle time, lines raised early and Q bits right, with lines for the log."""
    ready, level = ready_time(table, vdd)
    index, edge, idle = first_access(table, program, vdd)
    log = [f"VDD at the macro passes {level:.2f} V at {ready:.2f} ns",
           f"HOLD low and IDLE high from {idle:.2f} ns, {idle - ready:.2f} ns after it",
           f"first access taken at the edge of cycle {index}, {edge:.2f} ns"]
    if index > first_write:
        raise measure.MeasureError(f"the periphery is not idle at the first write's edge, "
                                   f"{program.edge(first_write):.1f} ns")
    before = table["time"] < edge
    for group, names in (("WLEN", LINES[:1]), ("wordline", LINES[1:])):
        values = np.max([measure.column(table, f"v({name})")[before] for name in names], axis=0)
        at = table["time"][before][values.argmax()]
        log.append(f"highest {group} before it: {values.max():.3f} V at {at:.2f} ns")
    early = raised_early(table, edge, vdd)
    log += [f"{name} raised before the first access" for name in early]
    right, reads = reads_right(table, program, first_write, vdd)
    values = {"idle_ns": max(0.0, idle - ready), "early_pulses": len(early), "q_bits_right": right}
    return values, log + reads


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("fast", "slow"):
        raise measure.MeasureError("give the ramp, fast or slow")
    vdd = measure.supply()
    folder = measure.run_folder()
    program, first_write, windows = power_up_program(sys.argv[1])
    table = measure.load_table(os.path.join(folder, "power_up.txt"))
    values, log = figures(table, program, first_write, vdd)
    for line in log:
        print(line)
    if windows:
        samples = measure.load_samples(os.path.join(folder, "run.log"))
        currents = standby(samples, windows, table["time"][-1])
        print(f"standby with the clock stopped: {currents['standby_settling']:.4g} uA over the window before")
        measure.report("standby_stopped_ua", currents["standby_stopped"])
        measure.report("standby_running_ua", currents["standby_running"])
    measure.report("idle_ns", values["idle_ns"])
    measure.report("early_pulses", values["early_pulses"], 3)
    measure.report("q_bits_right", values["q_bits_right"], 3)


if __name__ == "__main__":
    measure.run(main, "power_up")
