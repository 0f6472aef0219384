"""Reading ngspice output and timing waveforms for the testbench post scripts."""
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    """A waveform or log that cannot give the figure."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(value)


# FILES

def load_table(path, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name.

    A transient's time column is returned in ns and must rise; a DC sweep's
    scale is named v-sweep.
    """
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing")
    with open(path) as stream:
        names = stream.readline().lower().split()
        if not names or names[0] != scale:
            raise MeasureError(f"{path} has no header of vector names starting with {scale}")
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path} has a line that is not numbers: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path} has {data.shape} values for {len(names)} names")
    table = {name: data[:, index] for index, name in enumerate(names)}
    if scale == "time":
        table["time"] = table["time"] * 1e9
        if np.any(np.diff(table["time"]) <= 0):
            raise MeasureError(f"{path} has a time column that does not rise")
    return table


SAMPLE = re.compile(r"^sample\s+(\S+)\s+(\S+)\s*$")


def load_samples(path):
    """Values that a deck echoed as 'sample NAME VALUE'."""
    if not os.path.exists(path):
        raise MeasureError(f"{path} is missing")
    samples = {}
    with open(path, errors="replace") as stream:
        for line in stream:
            if not line.startswith("sample"):
                continue
            match = SAMPLE.match(line)
            if not match:
                raise MeasureError(f"unreadable sample line: {line.strip()}")
            try:
                samples[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"sample {match.group(1)} is not a number: {match.group(2)}") from None
    return samples


def column(table, name):
    if name not in table:
        raise MeasureError(f"vector {name} is missing")
    return table[name]


# TIMING

def crossings(time, values, level, direction):
    """Times where values cross level, rising (+1) or falling (-1), by linear interpolation."""
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = values[index], values[index + 1]
    share = (level - first) / (second - first)
    return time[index] + share * (time[index + 1] - time[index])


def first_crossing(time, values, level, direction, start, stop):
    """First crossing in [start, stop), or None."""
    times = crossings(time, values, level, direction)
    times = times[(times >= start) & (times < stop)]
    return float(times[0]) if times.size else None


def last_crossing(time, values, level, direction, start, stop):
    """Last crossing in [start, stop), or None."""
    times = crossings(time, values, level, direction)
    times = times[(times >= start) & (times < stop)]
    return float(times[-1]) if times.size else None


def value_at(time, values, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"{at} ns lies outside the waveform ({time[0]} to {time[-1]} ns)")
    return float(np.interp(at, time, values))


def logic(value, vdd):
    """1 above 80 % of vdd, 0 below 20 %, None between."""
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    return None


def integral(time, values, start, stop):
    """Trapezoidal integral over [start, stop] of a waveform, time in ns."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start} to {stop} ns does not fit the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, values)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def run(main, name):
    """Runs a post script's main; a MeasureError ends it with a message and a non-zero status."""
    try:
        main()
    except MeasureError as error:
        sys.exit(f"{name}: {error}")
