"""Synthetic waveforms with known edges for the measurement tests."""
import numpy as np

RAMP_NS = 0.04


def grid(stop_ns, step_ns=0.005):
    return np.arange(0.0, stop_ns, step_ns)


def levels(time, initial, changes, vdd):
    """A logic waveform from (time_ns, level) changes, each a ramp centred on its time."""
    values = np.full(time.shape, float(initial) * vdd)
    level = initial
    for at, new in sorted(changes):
        if new == level:
            continue
        share = np.clip((time - (at - RAMP_NS / 2)) / RAMP_NS, 0.0, 1.0)
        values = np.where(time >= at - RAMP_NS / 2, level * vdd + (new - level) * vdd * share, values)
        level = new
    return values


def clock(time, program, vdd):
    changes = []
    for index in range(len(program.cycles) + 1):
        changes += [(program.edge(index), 1), (program.edge(index) + 5.0, 0)]
    return levels(time, 0, changes, vdd)


def write_table(path, table, scale="time"):
    names = [scale] + [name for name in table if name != scale]
    columns = [table[scale] * (1e-9 if scale == "time" else 1.0)] + [table[name] for name in names[1:]]
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack(columns))
