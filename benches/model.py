#!/usr/bin/env python3
"""Real-number model against the transistors at one corner.

Simulates the control block with the decoder and array, the bit slice and the
power switch, writes the model's parameters from them, and runs the model in
Icarus on the read testbench's program beside the whole-macro read deck,
whose access error is judged. With --compare (or VOLRIN_MODEL_COMPARE=1) the
whole-macro energy, leak and wake decks also run, and the model's read
energy, wake time and retention current are printed beside theirs.
"""
import os
import re
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import measure  # noqa: E402
import energy  # noqa: E402
import leak  # noqa: E402
import read  # noqa: E402
import stimulus as st  # noqa: E402
import wake  # noqa: E402
from gen_decks import energy_program, leak_program, read_program, wake_program  # noqa: E402

MODEL = os.path.join(ROOT, "model", "volrin_model.sv")
MODEL_TB = os.path.join(ROOT, "tb", "model_read_tb.sv")
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LISTED = ("bitcell", "row_decoder", "control", "power_switch", "bit_slice")

# CONTROL DECK
# The control block's testbench circuit, cut after its first seven edges
# (5 ns, then every 10 ns). Its later read of row 5 took SAE within 1 ps of
# these three at tt, so it is not simulated.
CONTROL_READS = {1: 3, 3: 0, 4: 15}  # cycle -> row
CONTROL_WRITES = {2: 12, 6: 15}  # the first write also settles the start state, so it is not used
CONTROL_IDLE = 5
CONTROL_FIRST_EDGE_NS = 5.0
CONTROL_STOP_NS = 75.0
CONTROL_ROWS = (0, 3, 12, 15)
WINDOW_LEAD_NS = 0.2

# SLICE DECK
# The slice's testbench circuit with its wordline, SAE and LAT placed as the
# control deck measured them. Cycles of 10 ns from 0 ns, cut after the last
# read that is timed.
SLICE_READS = (2, 4, 6, 8)
SLICE_WRITES = (3, 5, 7)
SLICE_STOP_NS = 90.5

# STANDBY DECKS
# Each block idle from a known state with the clock stopped for STANDBY_NS,
# integrated by Gear because trapezoidal steps ring on these long idle runs.
# The control block and the slice then sleep (HOLD high, and the slice's
# VDDP off) for their share of the sleep current. A current counts as
# settled when the mean of its last window is within SETTLED_FRACTION (or
# SETTLED_UA) of the window before. The slice's VDD current decays about as
# 1/t once VDDP is off, so its sleep runs for half a microsecond.
STANDBY_NS = 100.0
STANDBY_WINDOW_NS = 40.0
STANDBY_START_NS = 2.0  # HOLD high until then clears the control block's latches
CONTROL_SLEEP_STOP_NS = 200.0
SLICE_SLEEP_STOP_NS = 700.0
SETTLED_FRACTION = 0.05
SETTLED_UA = 1e-3

SLICES = 4
PERIOD_NS = st.PERIOD_NS
TRANSITION_NS = 0.001  # edge width of the model's digital waveforms


COMPARE_FLAG = "--compare"
COMPARE_ENV = "VOLRIN_MODEL_COMPARE"


class BenchError(Exception):
    """A simulation that failed or a figure that cannot be taken."""


# DECK TEXT

def kit_subcircuits(text, kit_file):
    """Subcircuits of the kit's standard cells that the text instantiates."""
    names = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", text)))
    if not names:
        return []
    with open(kit_file) as stream:
        kit = stream.read()
    lines = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends.*?$", kit, re.M | re.S)
        if not match:
            raise BenchError(f"{name} is not in {kit_file}")
        lines.append(match.group(0))
    return lines


def compose(title, body, header, netlist, kit_file):
    """A whole deck: corner header, listed cells, kit cells, then the body.

    The body's own includes of listed cells are dropped, and the others are
    made absolute.
    """
    lines = []
    for line in body:
        match = re.match(r"^\.include\s+(\S+)", line)
        if match:
            name = os.path.splitext(os.path.basename(match.group(1)))[0]
            if name in LISTED:
                continue
            line = f".include {os.path.join(ROOT, match.group(1))}"
        lines.append(line)
    text = "\n".join(lines)
    kit = kit_subcircuits(text, kit_file)
    return "\n".join([title, f".include {header}", f".include {netlist}"] + kit + lines) + "\n"


def deck_body(path):
    """Lines of a deck after its title and before its .control section, without .tran."""
    with open(path) as stream:
        lines = stream.read().splitlines()[1:]
    if ".control" not in lines:
        raise BenchError(f"{path} has no .control section")
    body = lines[:lines.index(".control")]
    return [line for line in body if not line.lower().startswith(".tran")]


def replace_line(lines, old, new):
    """Replaces one whole line, which must be there exactly once."""
    if lines.count(old) != 1:
        raise BenchError(f"expected one line '{old}' in the deck")
    index = lines.index(old)
    return lines[:index] + new + lines[index + 1:]


def set_sources(lines, levels):
    """The deck with each named source set to its new value; every stimulus source must be named."""
    result, found = [], set()
    for index, line in enumerate(lines):
        words = line.split()
        name = words[0].lower() if words else ""
        if name in levels:
            following = lines[index + 1] if index + 1 < len(lines) else ""
            if name in found or len(words) < 4 or following.startswith("+"):
                raise BenchError(f"source {words[0]} is not one plain line in the deck")
            found.add(name)
            line = f"{words[0]} {words[1]} {words[2]} {levels[name]}"
        elif "pwl(" in line.lower() and not line.startswith("*"):
            raise BenchError(f"the deck has a stimulus source the standby run does not set: {words[0]}")
        result.append(line)
    missing = sorted(set(levels) - found)
    if missing:
        raise BenchError(f"sources {', '.join(missing)} are missing from the deck")
    return result


def waveform_control(stop_ns, vectors, file, transient):
    saved = [vector[2:-1] if vector.startswith("v(") else vector for vector in vectors]
    return [
        ".save " + " ".join(saved),
        ".control",
        "set num_threads=1",
        transient,
        "linearize",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata " + file + " " + " ".join(vectors),
        ".endc",
        ".end",
    ]


def control_body():
    body = deck_body(os.path.join(HERE, "blocks", "control.sp"))
    # One measuring source per supply branch, drawn as a supply so that drawn
    # current reads negative. The slices' precharge stand-ins get a branch of
    # their own, as the slice deck counts that charge.
    body = replace_line(body, "Rvddp sup vddp 1", ["Vbranch_decoder sup_decoder sup 0", "Rvddp sup_decoder vddp 1"])
    body = replace_line(body, "Rvddc sup vddc 1", ["Vbranch_control sup_control sup 0", "Rvddc sup_control vddc 1"])
    body = replace_line(body, "Rvdd sup vdd 1", ["Vbranch_array sup_array sup 0", "Rvdd sup_array vdd 1",
                                                  "Vprecharge precharge 0 {vdd}"])
    standins = 0
    for index, line in enumerate(body):
        if line.startswith("Xpbl") and " vddp vddp " in line:
            body[index] = line.replace(" vddp vddp ", " precharge precharge ")
            standins += 1
    if standins != 32:
        raise BenchError(f"found {standins} bitline precharge stand-ins in the control deck, expected 32")
    return body


def control_deck():
    body = control_body()
    vectors = ["v(clk)", "v(wlen)", "v(sae)", "v(lat)", "v(idle)", "v(hold)"]
    vectors += [f"v(wl{row})" for row in CONTROL_ROWS]
    vectors += ["i(vbranch_control)", "i(vbranch_decoder)", "i(vbranch_array)"]
    # Steps as the control block's own testbench. A 50 ps largest step took
    # about 0.3 s a time point here, ten times as long.
    return body + [""] + waveform_control(CONTROL_STOP_NS, vectors, "control.txt", f"tran 20p {CONTROL_STOP_NS}n")


def slice_body(wordline_ns, sae_after_wordline_ns, lat_after_sae_ns):
    body = deck_body(os.path.join(HERE, "blocks", "slice.sp"))
    # CS, PREB, SAE and LAT fall at toff, which moves out with a late LAT so
    # that the latch keeps the window it has at 2.5 ns on time.
    latch_ns = wordline_ns + sae_after_wordline_ns + lat_after_sae_ns
    body = replace_line(body, ".param twl=0.6n ton={twl-0.15n} toff=2.5n",
                        [f".param twl={wordline_ns:.4f}n ton={{twl-0.15n}} toff={max(2.5, latch_ns + 1.0):.4f}n"])
    body = replace_line(body, ".param sae_d=0.3n lat_d=0.3n",
                        [f".param sae_d={sae_after_wordline_ns:.4f}n lat_d={lat_after_sae_ns:.4f}n"])
    # The cells and the output load move off the slice's VDD, so that the
    # branch carries the slice alone; the array is counted in the control deck.
    body = replace_line(body, "xqload q 0 0 vdd vdd qload sky130_fd_sc_hd__inv_4",
                        ["xqload q 0 0 vbuf vbuf qload sky130_fd_sc_hd__inv_4"])
    cells = 0
    for index, line in enumerate(body):
        if re.match(r"^xr\d+c\d+ ", line) and line.endswith(" vdd 0 bitcell"):
            body[index] = line[:-len(" vdd 0 bitcell")] + " vcells 0 bitcell"
            cells += 1
    if cells != 64:
        raise BenchError(f"found {cells} cells in the slice deck, expected 64")
    body.append("vcells vcells 0 {vdd}")
    # the extracted slice flattens the output latch's node names
    body = replace_line(body, ".ic v(xdut.s)=0 v(xdut.sb)={vdd} v(xdut.xlat.x)=0 v(xdut.xlat.xb)={vdd}",
                        [".ic v(xdut.s)=0 v(xdut.sb)={vdd} v(xdut.xlat_x)=0 v(xdut.xlat_xb)={vdd}"])
    return body


def slice_deck(wordline_ns, sae_after_wordline_ns, lat_after_sae_ns):
    body = slice_body(wordline_ns, sae_after_wordline_ns, lat_after_sae_ns)
    vectors = ["v(sae)", "v(lat)", "v(q)", "v(wl0)", "v(wl15)", "i(vvddp)", "i(vvdd)"]
    return body + [""] + waveform_control(SLICE_STOP_NS, vectors, "slice.txt", f"tran 5p {SLICE_STOP_NS}n 0 50p")


# STANDBY DECK TEXT

def standby_control(stop_ns, vectors, file):
    return [".option method=gear"] + waveform_control(stop_ns, vectors, file, f"tran 0.5n {stop_ns}n 0 2n")


def control_standby_deck():
    """The control deck's circuit with the clock stopped low, CE low and HOLD released after a short pulse."""
    levels = {name: "0" for name in ("vclk", "vce", "vwe")}
    levels.update({f"va{bit}": "0" for bit in range(6)})
    levels.update({f"vd{bit}": "0" for bit in range(st.BITS)})
    levels["vhold"] = (f"pwl(0 {{vdd}} {STANDBY_START_NS}n {{vdd}} {STANDBY_START_NS + 0.1}n 0 "
                       f"{STANDBY_NS}n 0 {STANDBY_NS + 0.1}n {{vdd}})")
    body = set_sources(control_body(), levels)
    vectors = ["v(hold)", "v(idle)", "v(sae)"] + list(CONTROL_BRANCHES)
    return body + [""] + standby_control(CONTROL_SLEEP_STOP_NS, vectors, "control_standby.txt")


def slice_standby_deck():
    """The slice deck's circuit idle with precharge on, then in sleep with HOLD high and VDDP off."""
    levels = {name: "0" for name in ("vcs0", "vcs1", "vcs2", "vcs3", "vpreb", "vsae", "vlat", "vwen",
                                     "vwl0", "vwl15", "vdr")}
    levels["vhold"] = f"pwl(0 0 {STANDBY_NS}n 0 {STANDBY_NS + 0.1}n {{vdd}})"
    levels["vvddp"] = f"pwl(0 {{vdd}} {STANDBY_NS + 1.0}n {{vdd}} {STANDBY_NS + 2.0}n 0)"
    # S and SB start from the operating point, as the read deck's start state
    # there held SB at VDD and left it leaking down for microseconds.
    body = replace_line(set_sources(slice_body(0.6, 0.3, 0.3), levels),
                        ".ic v(xdut.s)=0 v(xdut.sb)={vdd} v(xdut.xlat_x)=0 v(xdut.xlat_xb)={vdd}",
                        [".ic v(xdut.xlat_x)=0 v(xdut.xlat_xb)={vdd}"])
    vectors = ["v(q)", "v(hold)", "i(vvddp)", "i(vvdd)"]
    return body + [""] + standby_control(SLICE_SLEEP_STOP_NS, vectors, "slice_standby.txt")


SWITCH_PORTS = ["SLEEP", "CLK", "IDLE", "HOLD", "VDDP", "VDD", "VSS"]


def switch_standby_deck():
    """The power switch awake and unloaded, so that its supply carries its own current alone."""
    with open(os.path.join(ROOT, "spice", "power_switch.spice")) as stream:
        ports = next((line.split()[2:] for line in stream if line.lower().startswith(".subckt power_switch ")), None)
    if ports != SWITCH_PORTS:
        raise BenchError(f"the power switch's ports are {ports}, expected {' '.join(SWITCH_PORTS)}")
    body = [
        ".csparam vsup={vdd}",
        "Vsup vsrc 0 {vdd}",
        "Rsup vsrc vdd_pin 1",
        "Vio vio 0 {vdd}",
        "Vsleep sleep_in 0 0",
        "Vclk clk_in 0 0",
        "Vidle idle_in 0 {vdd}",
        "Xbuf_sleep sleep_in 0 0 vio vio sleep sky130_fd_sc_hd__buf_2",
        "Xbuf_clk clk_in 0 0 vio vio clk sky130_fd_sc_hd__buf_2",
        "Xbuf_idle idle_in 0 0 vio vio idle sky130_fd_sc_hd__buf_2",
        "Xdut sleep clk idle hold vddp vdd_pin 0 power_switch",
        "Chold hold 0 150f",
        "Cvddp vddp 0 2p",
    ]
    return body + [""] + standby_control(STANDBY_NS, ["v(hold)", "v(vddp)", "i(vsup)"], "switch_standby.txt")


def power_switch_deck():
    """The power switch's testbench up to its scan of SLEEP around a clock edge, which the model does not use."""
    with open(os.path.join(HERE, "blocks", "power_switch.sp")) as stream:
        lines = stream.read().splitlines()[1:]
    cut = "* SLEEP AROUND A RISING EDGE"
    if lines.count(cut) != 1 or ".endc" not in lines:
        raise BenchError("the power switch testbench has changed its sections")
    return lines[:lines.index(cut)] + lines[lines.index(".endc"):]


def whole_macro_deck(name):
    with open(os.path.join(HERE, name)) as stream:
        return stream.read().splitlines()[1:]


# BLOCK MEASUREMENTS

def rise(table, name, level, start, stop):
    at = measure.first_crossing(table["time"], measure.column(table, name), level, +1, start, stop)
    if at is None:
        raise measure.MeasureError(f"{name} did not rise between {start:.2f} and {stop:.2f} ns")
    return at


def charge_pc(table, branch, start, stop):
    """Charge drawn from a supply through its source, in pC; ngspice's source current flows in."""
    return -measure.integral(table["time"], measure.column(table, branch), start, stop) * 1e-9 * 1e12


def mean_ua(table, branch, start, stop):
    """Mean current drawn over a window, in uA; pC over ns is mA."""
    return charge_pc(table, branch, start, stop) / (stop - start) * 1e3


def control_stages(table, vdd):
    """Stage delays of the slowest read (latest SAE) of the control deck, in ns."""
    half = vdd / 2
    slowest = None
    for cycle, row in CONTROL_READS.items():
        start = CONTROL_FIRST_EDGE_NS + cycle * PERIOD_NS - 0.5
        stop = start + PERIOD_NS
        clock = rise(table, "v(clk)", half, start, stop)
        stages = {
            "clock": clock,
            "wlen": rise(table, "v(wlen)", half, clock, stop),
            "wordline": rise(table, f"v(wl{row})", half, clock, stop),
            "sae": rise(table, "v(sae)", half, clock, stop),
            "lat": rise(table, "v(lat)", half, clock, stop),
            "idle": rise(table, "v(idle)", half, clock + 0.1, stop),
        }
        if slowest is None or stages["sae"] - stages["clock"] > slowest["sae"] - slowest["clock"]:
            slowest = stages
    for cycle in list(CONTROL_WRITES) + [CONTROL_IDLE]:
        start = CONTROL_FIRST_EDGE_NS + cycle * PERIOD_NS - 0.5
        if measure.first_crossing(table["time"], measure.column(table, "v(sae)"), half, +1,
                                  start, start + PERIOD_NS) is not None:
            raise measure.MeasureError(f"SAE fired in cycle {cycle}, which is not a read")
    delays = {
        "clock_latch_ns": slowest["wlen"] - slowest["clock"],
        "decode_wordline_ns": slowest["wordline"] - slowest["wlen"],
        "replica_sae_ns": slowest["sae"] - slowest["wordline"],
        "lat_after_sae_ns": slowest["lat"] - slowest["sae"],
        "access_end_ns": slowest["idle"] - slowest["clock"],
    }
    for name, value in delays.items():
        if not 0.0 < value < PERIOD_NS / 2:
            raise measure.MeasureError(f"{name} = {value:.3f} ns lies outside the half period")
    return delays


CONTROL_BRANCHES = ("i(vbranch_control)", "i(vbranch_decoder)", "i(vbranch_array)")


def control_energies(table, vdd):
    """Mean energy per read, per write and per cycle with CE low, in pJ."""
    def cycle_pj(cycle):
        start = CONTROL_FIRST_EDGE_NS + cycle * PERIOD_NS - WINDOW_LEAD_NS
        return sum(charge_pc(table, branch, start, start + PERIOD_NS) for branch in CONTROL_BRANCHES) * vdd

    result = {
        "read_pj": float(np.mean([cycle_pj(cycle) for cycle in CONTROL_READS])),
        "write_pj": float(np.mean([cycle_pj(cycle) for cycle in CONTROL_WRITES])),
        "idle_cycle_pj": cycle_pj(CONTROL_IDLE),
    }
    return result


def slice_figures(table, vdd):
    """SAE to Q of the slowest read, and the slice's energies."""
    half = vdd / 2
    time = table["time"]
    q = measure.column(table, "v(q)")
    delays = []
    previous = None
    for cycle in SLICE_READS:
        start, stop = cycle * PERIOD_NS, (cycle + 1) * PERIOD_NS
        sae = rise(table, "v(sae)", half, start, stop)
        level = measure.logic(measure.value_at(time, q, stop - 0.5), vdd)
        if level is None or level == previous:
            raise measure.MeasureError(f"the slice's read in cycle {cycle} did not switch Q")
        crossing = measure.last_crossing(time, q, half, +1 if level else -1, sae, stop)
        if crossing is None:
            raise measure.MeasureError(f"Q did not cross after SAE in cycle {cycle}")
        delays.append(crossing - sae)
        previous = level

    def cycle_pj(cycle):
        start = cycle * PERIOD_NS - WINDOW_LEAD_NS
        return (charge_pc(table, "i(vvddp)", start, start + PERIOD_NS)
                + charge_pc(table, "i(vvdd)", start, start + PERIOD_NS)) * vdd

    return {
        "amplifier_q_ns": max(delays),
        "read_pj": float(np.mean([cycle_pj(cycle) for cycle in SLICE_READS])),
        "write_pj": float(np.mean([cycle_pj(cycle) for cycle in SLICE_WRITES])),
    }


def settled_ua(table, branches, stop_ns, what):
    """Mean current over the last window, in uA, which must agree with the window before it."""
    windows = [(stop_ns - 2 * STANDBY_WINDOW_NS, stop_ns - STANDBY_WINDOW_NS), (stop_ns - STANDBY_WINDOW_NS, stop_ns)]
    earlier, last = (sum(mean_ua(table, branch, *window) for branch in branches) for window in windows)
    if abs(last - earlier) > max(SETTLED_FRACTION * abs(last), SETTLED_UA):
        raise measure.MeasureError(f"the {what} current has not settled: {earlier:.4g} uA, then {last:.4g} uA")
    return last


def level_at(table, name, at, vdd, want, what):
    level = measure.logic(measure.value_at(table["time"], measure.column(table, name), at), vdd)
    if level != want:
        raise measure.MeasureError(f"{name} is not {'high' if want else 'low'} at {at} ns in the {what} run")


def standby_figures(control, slices, switch, vdd):
    """Standby currents of the blocks in uA, each settled, and the sleep currents of the array and the slice."""
    before = STANDBY_NS - 1.0
    level_at(control, "v(hold)", before, vdd, 0, "control standby")
    level_at(control, "v(idle)", before, vdd, 1, "control standby")
    level_at(control, "v(hold)", CONTROL_SLEEP_STOP_NS, vdd, 1, "control sleep")
    level_at(slices, "v(hold)", before, vdd, 0, "slice standby")
    level_at(slices, "v(hold)", SLICE_SLEEP_STOP_NS, vdd, 1, "slice sleep")
    level_at(switch, "v(hold)", STANDBY_NS, vdd, 0, "power switch standby")
    level_at(switch, "v(vddp)", STANDBY_NS, vdd, 1, "power switch standby")
    return {
        "control_ua": settled_ua(control, CONTROL_BRANCHES, STANDBY_NS, "control block's standby"),
        "slice_ua": settled_ua(slices, ("i(vvddp)", "i(vvdd)"), STANDBY_NS, "slice's standby"),
        "switch_ua": settled_ua(switch, ("i(vsup)",), STANDBY_NS, "power switch's standby"),
        # the array's cells and the decoder's always-on part, with HOLD high
        "array_sleep_ua": settled_ua(control, ("i(vbranch_array)",), CONTROL_SLEEP_STOP_NS, "array's sleep"),
        "slice_sleep_ua": settled_ua(slices, ("i(vvdd)",), SLICE_SLEEP_STOP_NS, "slice's sleep"),
    }


FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def printed_figures(path, names):
    """Figures that a deck printed as 'name = value'; every name must be there once."""
    if not os.path.exists(path):
        raise measure.MeasureError(f"{path} is missing")
    found = {}
    with open(path, errors="replace") as stream:
        for line in stream:
            match = FIGURE.match(line)
            if match and match.group(1) in names:
                if match.group(1) in found:
                    raise measure.MeasureError(f"{match.group(1)} is printed twice in {path}")
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise measure.MeasureError(f"{match.group(1)} is not a number in {path}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"{', '.join(missing)} missing from {path}")
    return found


def parameters(control, control_energy, slices, standby, switch, vdd):
    """The model's parameters from the block figures."""
    return {
        "vdd_v": vdd,
        "clock_latch_ns": control["clock_latch_ns"],
        "decode_wordline_ns": control["decode_wordline_ns"],
        "replica_sae_ns": control["replica_sae_ns"],
        "amplifier_q_ns": slices["amplifier_q_ns"],
        "access_end_ns": control["access_end_ns"],
        "hold_delay_ns": switch["wake_delay_ns"],
        "clock_low_ns": switch["lowtime_ns"],
        "sleep_entry_ns": switch["entry_after_idle_ns"],
        "read_pj": control_energy["read_pj"] + SLICES * slices["read_pj"],
        "write_pj": control_energy["write_pj"] + SLICES * slices["write_pj"],
        "idle_cycle_pj": control_energy["idle_cycle_pj"],
        "standby_ua": standby_ua(standby),
        "sleep_ua": (standby["array_sleep_ua"] + SLICES * standby["slice_sleep_ua"]
                     + max(switch["sleep_ua"], switch["sleep_running_ua"])),
    }


def standby_ua(standby):
    """The macro's standby current: the control block with its decoder and array, four slices and the power switch."""
    return standby["control_ua"] + SLICES * standby["slice_ua"] + standby["switch_ua"]


def write_parameters(path, values):
    with open(path, "w") as stream:
        for name, value in values.items():
            stream.write(f"{name} {value:.6g}\n")


# MODEL RUNS

def pin_events(program):
    """(time_ps, pin, level) of every input change, at the middle of its source edge."""
    signals = {
        "CE": st.windowed_changes(program, lambda c: int(c.ce)),
        "WE": st.windowed_changes(program, lambda c: int(c.we)),
        "CLK": (0, st.clock_changes(program)),
        "SLEEP": (0, [change for sleep in program.sleeps
                      for change in ((sleep.rise_ns, 1), (sleep.fall_ns, 0))]),
    }
    for bit in range(6):
        signals[f"A{bit}"] = st.windowed_changes(program, lambda c, b=bit: (c.address >> b) & 1)
    for bit in range(st.BITS):
        signals[f"D{bit}"] = st.windowed_changes(program, lambda c, b=bit: (c.data >> b) & 1)
    events = []
    for pin, (initial, changes) in signals.items():
        events.append((0, pin, initial))
        level = initial
        for time_ns, new in sorted(changes):
            if new != level:
                events.append((int(round(time_ns * 1000)), pin, new))
                level = new
    return sorted(events, key=lambda event: event[0])


def preset_words(program):
    """Words of the model's memory that match the cells the deck starts from."""
    cells = st.initial_cells(program)
    words = {}
    for address in range(64):
        row, column = address >> 2, address & 3
        words[address] = sum(cells[(row, st.array_column(bit, column))] << bit for bit in range(st.BITS))
    return words


def event_text(program, end_ns):
    lines = [f"mem {address} {word}" for address, word in preset_words(program).items()]
    lines += [f"at {at} {pin} {level}" for at, pin, level in pin_events(program)]
    lines.append(f"end {int(round(end_ns * 1000))}")
    return "\n".join(lines) + "\n"


def parse_trace(path):
    """Q changes, energy samples and counters that the model's testbench wrote."""
    if not os.path.exists(path):
        raise measure.MeasureError(f"{path} is missing")
    q, energy, counters = [], [], {}
    done = False
    with open(path) as stream:
        for line in stream:
            parts = line.split()
            if not parts:
                continue
            try:
                if parts[0] == "q" and len(parts) == 3:
                    q.append((int(parts[1]) / 1000.0, parts[2]))
                elif parts[0] == "energy" and len(parts) == 3:
                    energy.append((int(parts[1]) / 1000.0, float(parts[2])))
                elif parts[0] == "done":
                    done = True
                elif len(parts) == 2:
                    counters[parts[0]] = float(parts[1])
                else:
                    raise ValueError(line)
            except ValueError:
                raise measure.MeasureError(f"unreadable line in {path}: {line.strip()}") from None
    if not done:
        raise measure.MeasureError(f"{path} ends before the model's run did")
    return q, energy, counters


def bit_levels(q_changes, bit):
    """(time_ns, level) of one Q bit, with X shown as the opposite of the level that follows it.

    So an unknown output can never cross toward the value it later takes, and
    an X still there at the end reads as half the supply.
    """
    levels = []
    for time_ns, bits in q_changes:
        char = bits[len(bits) - 1 - bit].lower()
        levels.append((time_ns, {"0": 0.0, "1": 1.0}.get(char)))
    result = []
    following = 0.5
    for time_ns, level in reversed(levels):
        if level is None:
            level = 1.0 - following if following in (0.0, 1.0) else 0.5
        result.append((time_ns, level))
        following = level
    return list(reversed(result))


def step_points(changes, initial, stop_ns):
    """Times and levels of a signal that steps at each change within TRANSITION_NS."""
    times, levels = [0.0], [initial]
    level = initial
    for time_ns, new in changes:
        if new == level:
            continue
        times += [time_ns - TRANSITION_NS / 2, time_ns + TRANSITION_NS / 2]
        levels += [level, new]
        level = new
    times.append(stop_ns)
    levels.append(level)
    return np.array(times), np.array(levels)


def model_table(program, q_changes, vdd, stop_ns):
    """The model's pins as waveforms in volts, in the form of an ngspice table."""
    events = pin_events(program)
    signals = {}
    for pin in ("CLK", "SLEEP"):
        changes = [(at / 1000.0, float(level)) for at, name, level in events if name == pin and at > 0]
        initial = float(next(level for at, name, level in events if name == pin and at == 0))
        signals[f"v({pin.lower()})"] = step_points(changes, initial, stop_ns)
    for bit in range(st.BITS):
        changes = bit_levels(q_changes, bit)
        initial = changes[0][1] if changes and changes[0][0] == 0.0 else 0.0
        signals[f"v(q{bit})"] = step_points([c for c in changes if c[0] > 0.0], initial, stop_ns)
    grid = np.unique(np.concatenate([times for times, _ in signals.values()]))
    table = {"time": grid}
    for name, (times, levels) in signals.items():
        table[name] = vdd * np.interp(grid, times, levels)
    return table


def run_model(folder, tag, program, end_ns, params_file):
    events = os.path.join(folder, f"{tag}_events.txt")
    trace = os.path.join(folder, f"{tag}_trace.txt")
    with open(events, "w") as stream:
        stream.write(event_text(program, end_ns))
    binary = os.path.join(folder, "model.vvp")
    if not os.path.exists(binary):
        run(["iverilog", "-g2012", "-o", binary, MODEL, MODEL_TB], folder, "iverilog")
    run(["vvp", "-n", binary, f"+volrin_params={params_file}", f"+events={events}", f"+trace={trace}"],
        folder, f"vvp_{tag}")
    return parse_trace(trace)


def model_energy_per_read(energy, program):
    """Mean energy of the reads after the first, from CLK edge to CLK edge, as the energy testbench takes it."""
    reads = [index for index, cycle in enumerate(program.cycles[:-1]) if cycle.ce and not cycle.we][1:]
    if not reads:
        raise measure.MeasureError("the program has fewer than two reads")
    times = np.array([time_ns for time_ns, _ in energy])
    values = np.array([value for _, value in energy])

    def at(time_ns):
        # energy is sampled at each falling CLK edge, so the middle of the cycle before
        index = np.nonzero(times <= time_ns)[0]
        if index.size == 0:
            raise measure.MeasureError(f"no energy sample before {time_ns} ns")
        return values[index[-1]]

    start = program.edge(reads[0]) - PERIOD_NS / 4
    stop = program.edge(reads[-1] + 1) - PERIOD_NS / 4
    return (at(stop) - at(start)) / len(reads)


# RUNS

def run(command, folder, tag):
    log = os.path.join(folder, f"{tag}.log")
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        raise BenchError(f"{' '.join(command[:2])} failed with status {result.returncode}, see {log}")
    if command[0] == "vvp":
        # vvp reports some run-time errors and still exits with status 0
        with open(log, errors="replace") as stream:
            if re.search(r"ERROR|FATAL", stream.read()):
                raise BenchError(f"the model's run reported an error, see {log}")
    return log


def spice(folder, tag, title, body, header, netlist, kit_file):
    """Runs one deck with ngspice; an error in its log voids it."""
    path = os.path.join(folder, f"{tag}.sp")
    with open(path, "w") as stream:
        stream.write(compose(title, body, header, netlist, kit_file))
    started = time.time()
    log = run(["ngspice", "-b", path], folder, tag)
    with open(log, errors="replace") as stream:
        text = stream.read()
    for pattern in (r"^\s*Error", r"simulation\(s\) aborted", r"Timestep too small", r"failed"):
        match = re.search(pattern, text, re.M | re.I)
        if match:
            raise BenchError(f"{tag}: ngspice reported '{match.group(0).strip()}', see {log}")
    print(f"{tag} deck: {time.time() - started:.0f} s")
    return log


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    kit_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_CELLS)
    if not os.path.exists(kit_file):
        raise BenchError(f"{kit_file} is missing")
    return {name: os.environ[name] for name in names}, kit_file


def error_pct(model, transistors):
    if transistors <= 0.0:
        raise measure.MeasureError(f"transistor figure {transistors} is not positive")
    return 100.0 * abs(model - transistors) / transistors


def comparing(argv, environ):
    """True when the energy, leak and wake comparisons are asked for."""
    unknown = [word for word in argv if word != COMPARE_FLAG]
    if unknown:
        raise BenchError(f"unknown arguments {' '.join(unknown)}; the only option is {COMPARE_FLAG}")
    setting = environ.get(COMPARE_ENV, "")
    if setting not in ("", "0", "1"):
        raise BenchError(f"{COMPARE_ENV} must be 0 or 1, not '{setting}'")
    return COMPARE_FLAG in argv or setting == "1"


def main(argv):
    compare = comparing(argv, os.environ)
    env, kit_file = environment()
    folder, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd = float(env["SIGNOFF_VDD"])
    decks = lambda tag, title, body: spice(folder, tag, title, body, header, netlist, kit_file)  # noqa: E731

    # BLOCK SIMULATIONS
    # One ngspice run at a time, because a whole-macro run holds about 2.5 GB
    # and CI fills every core with other testbenches.
    decks("control", "control block, decoder and array: stage delays and branch charges", control_deck())
    table = measure.load_table(os.path.join(folder, "control.txt"))
    control = control_stages(table, vdd)
    control_energy = control_energies(table, vdd)
    wordline_ns = control["clock_latch_ns"] + control["decode_wordline_ns"]
    decks("slice", "bit slice read and write placed at the control block's timing",
          slice_deck(wordline_ns, control["replica_sae_ns"], control["lat_after_sae_ns"]))
    slices = slice_figures(measure.load_table(os.path.join(folder, "slice.txt")), vdd)
    log = decks("power_switch", "power switch: sleep entry, wake and sleep current", power_switch_deck())
    switch = printed_figures(log, ("wake_delay_ns", "lowtime_ns", "entry_after_idle_ns", "sleep_ua",
                                   "sleep_running_ua"))

    decks("control_standby", "control block, decoder and array in standby, clock stopped", control_standby_deck())
    decks("slice_standby", "bit slice in standby, then asleep", slice_standby_deck())
    decks("switch_standby", "power switch awake with the clock stopped", switch_standby_deck())
    standby = standby_figures(measure.load_table(os.path.join(folder, "control_standby.txt")),
                              measure.load_table(os.path.join(folder, "slice_standby.txt")),
                              measure.load_table(os.path.join(folder, "switch_standby.txt")), vdd)

    # WHOLE-MACRO SIMULATIONS
    decks("read", "Volrin read testbench, whole macro", whole_macro_deck("read.sp"))
    if compare:
        decks("energy", "Volrin read energy testbench, whole macro", whole_macro_deck("energy.sp"))
        log = decks("leak", "Volrin retention leakage testbench, whole macro", whole_macro_deck("leak.sp"))
        currents = leak.leakage(measure.load_samples(log), leak_program()[1])
        transistor_retention = max(currents["stopped_vsupply"], currents["running_vsupply"])
        decks("wake", "Volrin wake testbench, whole macro", whole_macro_deck("wake.sp"))

    values = parameters(control, control_energy, slices, standby, switch, vdd)
    params_file = os.path.join(folder, "volrin_params.txt")
    write_parameters(params_file, values)
    for name, value in values.items():
        print(f"parameter {name} {value:.4g}")

    # MODEL AGAINST THE TRANSISTORS
    program = read_program()
    q_changes, _, counters = run_model(folder, "read", program, program.end_ns, params_file)
    if counters.get("timing_violations", 1):
        raise measure.MeasureError("the read program violates the model's timing checks")
    stop = program.end_ns - PERIOD_NS + 1.0
    times = read.access_times(model_table(program, q_changes, vdd, stop), program, vdd)
    model_access = max(value for _, value in times)
    table = measure.load_table(os.path.join(folder, "read.txt"))
    transistor_access = max(value for _, value in read.access_times(table, program, vdd))
    measure.report("model_access_ns", model_access)
    measure.report("transistor_access_ns", transistor_access)
    measure.report("standby_control_ua", standby["control_ua"])
    measure.report("standby_slice_ua", standby["slice_ua"])
    measure.report("standby_switch_ua", standby["switch_ua"])
    measure.report("standby_ua", values["standby_ua"])
    measure.report("model_retention_ua", values["sleep_ua"])

    if compare:
        program = energy_program()
        _, samples, _ = run_model(folder, "energy", program, program.end_ns, params_file)
        measure.report("model_read_pj", model_energy_per_read(samples, program))
        table = measure.load_table(os.path.join(folder, "energy.txt"))
        transistor_read_pj, _, _ = energy.energies(table, program, vdd)
        measure.report("transistor_read_pj", transistor_read_pj)

        program, segments = wake_program()
        q_changes, _, _ = run_model(folder, "wake", program, program.end_ns, params_file)
        table = model_table(program, q_changes, vdd, program.end_ns)
        words, _ = st.replay(program)
        measure.report("model_wake_ns", max(wake.wake_time(table, program, segment, words, vdd)
                                            for segment in segments))
        table = measure.load_table(os.path.join(folder, "wake.txt"))
        measure.report("transistor_wake_ns", max(wake.wake_time(table, program, segment, words, vdd)
                                                 for segment in segments))
        measure.report("transistor_retention_ua", transistor_retention)

    measure.report("access_error_pct", error_pct(model_access, transistor_access))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, measure.MeasureError) as error:
        sys.exit(f"model: {error}")
