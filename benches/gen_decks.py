#!/usr/bin/env python3
"""Types out the whole-macro testbench decks of benches/ from benches/stimulus.py."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import stimulus as st  # noqa: E402
from stimulus import Cycle, Program, Sleep, address  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
Q_SAMPLE_BEFORE_NS = 0.2
MARCH_CELL_CHECKS = {"pass1": 34, "pass2": 66}  # cycle before which the cells are read
CELL_SAMPLE_BEFORE_NS = 0.3
WORD_EVEN = 0b0101
WORD_ODD = 0b1010
SHORT_HIGH_NS = 0.3 * st.PERIOD_NS
SHORTEST_HIGH_NS = 0.2 * st.PERIOD_NS  # the datasheet's minimum CLK high time


# PROGRAMS

def march_program():
    """Checkerboard and inverse over 16 addresses, row k at mux position k mod 4."""
    idle = [Cycle(), Cycle()]
    keys = list(range(16))

    def word(k, inverse):
        value = WORD_EVEN if k % 2 == 0 else WORD_ODD
        return value ^ 0b1111 if inverse else value

    cycles = list(idle)
    for inverse in (False, True):
        cycles += [Cycle(ce=True, we=True, address=address(k, k % 4), data=word(k, inverse)) for k in keys]
        cycles += [Cycle(ce=True, address=address(k, k % 4)) for k in keys]
    cycles.append(Cycle())
    return Program(cycles)


def read_program():
    """Write-then-read pairs at rows 0 and 15, columns 0 and 3; every Q switches.

    Four accesses then run with CLK high for 30 % and then 20 % of the
    period, so that the clock falls while the access is in flight and the
    inputs have already moved to their complement. Each of their reads, and
    the first read of the share measurement, returns the complement of the
    read before it, so that its access is timed.
    """
    top_left, bottom_left = address(0, 0), address(15, 0)
    top_right, bottom_right = address(0, 3), address(15, 3)
    cycles = [
        Cycle(), Cycle(),
        Cycle(ce=True, address=bottom_right),
        Cycle(ce=True, we=True, address=bottom_left, data=WORD_ODD),
        Cycle(ce=True, address=top_left),
        Cycle(ce=True, we=True, address=top_left, data=WORD_EVEN),
        Cycle(ce=True, address=bottom_left),
        Cycle(ce=True, we=True, address=bottom_right, data=WORD_ODD),
        Cycle(ce=True, address=top_right),
        Cycle(ce=True, we=True, address=top_right, data=WORD_EVEN),
        Cycle(ce=True, address=bottom_right),
        Cycle(ce=True, we=True, address=top_left, data=WORD_ODD, high_ns=SHORT_HIGH_NS),
        Cycle(ce=True, address=top_right, high_ns=SHORT_HIGH_NS),
        Cycle(ce=True, address=top_left, high_ns=SHORTEST_HIGH_NS),
        Cycle(ce=True, we=True, address=SHARE_ADDRESS, data=WORD_EVEN, high_ns=SHORTEST_HIGH_NS),
        Cycle(ce=True, address=SHARE_ADDRESS),
        Cycle(ce=True, address=SHARE_ADDRESS),
        Cycle(),
    ]
    presets = {bottom_right: WORD_ODD, top_left: WORD_EVEN, top_right: WORD_EVEN}
    return Program(cycles, presets=presets)


# CURRENT SHARE
# The last two reads repeat one word, and a known current is pushed into every
# amplifier's S node through the second. The change of V(S) - V(SB) at SAE
# between them gives the amplifier's input impedance, from which the first
# read's V(S) - V(SB) gives the current difference that reached it.
SHARE_ADDRESS = address(15, 3)
SHARE_INJECT_UA = 4.0
SHARE_INJECT_LEAD_NS = 0.5
SHARE_INJECT_SPAN_NS = 4.0


def share_cycles(program):
    """Indices of the plain and the injected read of the share measurement."""
    last = len(program.cycles) - 2
    return last - 1, last


def injection_lines(program):
    start = program.edge(share_cycles(program)[1]) - SHARE_INJECT_LEAD_NS
    stop = start + SHARE_INJECT_SPAN_NS
    amps = f"{SHARE_INJECT_UA}u"
    wave = f"pwl(0 0 {start:.3f}n 0 {start + 0.1:.3f}n {amps} {stop:.3f}n {amps} {stop + 0.1:.3f}n 0)"
    lines = ["* SHARE INJECTION"]
    lines += [f"iinject{bit} 0 xm.xslice{bit}.s {wave}" for bit in range(st.BITS)]
    return lines


def access_current(row, column, side):
    """Drain current vector of one access device of the array, which stays a schematic."""
    return f"@m.xm.xarray.xr{row}c{column}.{side}.msky130_fd_pr__nfet_01v8[id]"


def write_program():
    """The four corner addresses written with one polarity, then the other."""
    targets = [address(0, 0), address(0, 3), address(15, 0), address(15, 3)]
    words = [WORD_EVEN, WORD_ODD, WORD_EVEN, WORD_ODD]
    cycles = [Cycle(), Cycle()]
    for flip in (0, 0b1111):
        cycles += [Cycle(ce=True, we=True, address=a, data=w ^ flip) for a, w in zip(targets, words)]
    cycles.append(Cycle())
    return Program(cycles)


def energy_program():
    """One warm-up read, then four reads alternating two complementary words.

    Inputs change once a cycle here, as in use, and not twice as in the
    window of the timing testbenches.
    """
    first, second = address(0, 0), address(15, 3)
    cycles = [Cycle(), Cycle()]
    cycles += [Cycle(ce=True, address=a) for a in (second, first, second, first, second)]
    cycles.append(Cycle())
    return Program(cycles, presets={first: WORD_EVEN, second: WORD_ODD}, windowed=False)


# WAKE
# Each sleep lasts at least WAKE_SLEEP_NS, half as long again as the 32.5 ns
# that VDDP took to fall below 5 % of VDD at ss, 1.62 V, 105 C, its slowest
# corner, and the wake testbench fails a sleep whose VDDP did not settle.
WAKE_SLEEP_NS = 50.0
WAKE_READS = 4
# The restarted clock's first edge comes after the power switch's own release
# with the clock stopped (9.9 to 19.4 ns after SLEEP falls), and never at it.
WAKE_RESTART_NS = 21.0
# SLEEP rising this long before a rising edge sent the HOLD latch of the first
# power switch metastable, and it resolved after the access had started.
WAKE_NEAR_EDGE_NS = 0.18


def wake_program():
    """Three sleeps from the stored word checkerboard, each entered around a write.

    The first enters 0.4 ns after the write's edge and wakes early in the high
    phase. The second enters WAKE_NEAR_EDGE_NS before the write's edge, so that
    write may run whole or not at all, and wakes in the low phase. The third
    enters in the low phase after its write, stops the clock low and restarts
    it WAKE_RESTART_NS after SLEEP falls. The second segment's either_write
    names the write that may not have run; the program replays it as run.
    """
    reads = (address(0, 0), address(0, 1))
    cases = [
        dict(write=address(7, 2), entry_ns=0.4, release_ns=1.0, stop=False, either=False),
        dict(write=address(8, 1), entry_ns=-WAKE_NEAR_EDGE_NS, release_ns=6.0, stop=False, either=True),
        dict(write=address(9, 3), entry_ns=st.PERIOD_NS / 2 + 1.0, release_ns=None, stop=True, either=False),
    ]
    cycles = [Cycle(), Cycle()]
    sleeps = []
    program = Program(cycles, sleeps=sleeps, background=st.word_checkerboard)
    segments = []
    for case in cases:
        word = st.word_checkerboard_word(case["write"]) ^ 0b1111
        write_index = len(cycles)
        cycles.append(Cycle(ce=True, we=True, address=case["write"], data=word))
        rise = program.edge(write_index) + case["entry_ns"]
        first_read = write_index + 2
        if case["stop"]:
            while program.edge(first_read) - WAKE_RESTART_NS - rise < WAKE_SLEEP_NS:
                first_read += 1
            fall = program.edge(first_read) - WAKE_RESTART_NS
            sleeps.append(Sleep(rise, fall, clock_stop_ns=program.edge(write_index) + st.PERIOD_NS,
                                clock_restart_ns=program.edge(first_read)))
        else:
            while program.edge(first_read - 1) + case["release_ns"] - rise < WAKE_SLEEP_NS:
                first_read += 1
            fall = program.edge(first_read - 1) + case["release_ns"]
            sleeps.append(Sleep(rise, fall))
        for index in range(write_index + 1, first_read):
            waiting = program.edge(index) > fall
            cycles.append(Cycle(ce=waiting, address=reads[0] if waiting else 0, taken=False))
        for index in range(WAKE_READS):
            cycles.append(Cycle(ce=True, address=reads[(index + 1) % 2]))
        segments.append(dict(release_ns=fall, first_read=first_read, last_read=len(cycles) - 1,
                             either_write=write_index if case["either"] else None))
        cycles.append(Cycle())
    cycles.append(Cycle())
    return program, segments


# STANDBY
# SLEEP low and every block idle, first with the clock stopped low and then
# with it running and CE low. Each window is a whole number of clock periods
# and closes STANDBY_LEAD_NS before the edge that ends its part. With the
# clock stopped the current at tt was still falling after 600 ns (0.070 to
# 0.068 uA in 50 ns) as the data lines drain, so that part is long, and it is
# also measured over the window before, to show how far it has settled.
STANDBY_STOPPED_NS = 800.0
STANDBY_RUNNING_NS = 100.0
STANDBY_WINDOW_NS = 50.0
STANDBY_LEAD_NS = 1.0


def standby(program, start, stopped_ns=STANDBY_STOPPED_NS):
    """Idle cycles from the edge at start: the clock stopped, then running with CE low; returns the windows."""
    restart = start + stopped_ns
    stop = restart + STANDBY_RUNNING_NS
    while program.end_ns < stop:
        program.cycles.append(Cycle())
    program.clock_stops.append((start, restart))
    return {name: (end - STANDBY_LEAD_NS - STANDBY_WINDOW_NS, end - STANDBY_LEAD_NS)
            for name, end in (("standby_settling", restart - STANDBY_WINDOW_NS),
                              ("standby_stopped", restart), ("standby_running", stop))}


def leak_program():
    """Standby, then a sleep: 1 us with the clock stopped low, then the clock running at 100 MHz.

    Returns the program and the measurement windows, each the last
    LEAK_WINDOW_NS or STANDBY_WINDOW_NS of its part.
    """
    program = Program([Cycle(), Cycle()], background=st.word_checkerboard, windowed=False)
    windows = standby(program, program.edge(1), LEAK_STANDBY_STOPPED_NS)
    entry = len(program.cycles)
    rise = program.edge(entry) + st.PERIOD_NS / 2 + 1.0
    while program.end_ns < rise + LEAK_SLEEP_NS:
        program.cycles.append(Cycle(taken=False))
    restart = program.end_ns
    stop = restart + LEAK_RUNNING_NS
    while program.end_ns < stop:
        program.cycles.append(Cycle(taken=False))
    program.sleeps.append(Sleep(rise, stop + LEAK_WINDOW_NS, clock_stop_ns=program.edge(entry + 1),
                                clock_restart_ns=restart))
    windows["stopped"] = (rise + LEAK_SLEEP_NS - LEAK_WINDOW_NS, rise + LEAK_SLEEP_NS)
    windows["running"] = (stop - LEAK_WINDOW_NS, stop)
    return program, windows


# Standby here follows the settled operating point and no access, so it needs
# no long wait: at ff_hot the two stopped-clock windows agreed to four digits.
LEAK_STANDBY_STOPPED_NS = 200.0
LEAK_SLEEP_NS = 1000.0
LEAK_RUNNING_NS = 300.0
LEAK_WINDOW_NS = 100.0


# DECKS

def saves(nodes):
    lines = []
    chunk = []
    for node in nodes:
        chunk.append(f"v({node})")
        if len(chunk) == 8:
            lines.append(".save " + " ".join(chunk))
            chunk = []
    if chunk:
        lines.append(".save " + " ".join(chunk))
    return lines


def all_cell_nodes():
    return [st.cell_node(row, column, side)
            for row in range(st.ROWS) for column in range(st.COLUMNS) for side in ("q", "qb")]


def cell_samples(tag, time_ns, step_ns):
    lines = []
    for row in range(st.ROWS):
        for column in range(st.COLUMNS):
            for side in ("q", "qb"):
                name = f"cell_{tag}_{row}_{column}_{side}"
                lines += st.sample_lines(name, f"v({st.cell_node(row, column, side)})", time_ns, step_ns)
    return lines


def deck(title, program, control, saved, extra=()):
    """A whole deck; extra lines (options, device vectors to save) go just ahead of .control."""
    lines = st.header(title)
    lines.append("")
    lines += st.input_sources(program)
    lines.append("")
    lines += st.initial_conditions(st.initial_cells(program), st.pin_levels(program))
    lines.append("")
    lines += saves(saved)
    lines.append("")
    lines += extra
    lines.append(".control")
    lines.append("set num_threads=1")
    lines += control
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def march_deck():
    program = march_program()
    step = 0.05
    stop = program.end_ns - st.PERIOD_NS + 1.0
    control = transient(step, stop, 0.2)
    for index, cycle in enumerate(program.cycles):
        if cycle.ce and not cycle.we:
            at = program.edge(index + 1) - Q_SAMPLE_BEFORE_NS
            for bit in range(st.BITS):
                control += st.sample_lines(f"q_{index}_{bit}", f"v(Q{bit})", at, step)
    for tag, index in MARCH_CELL_CHECKS.items():
        control += cell_samples(tag, program.edge(index) - CELL_SAMPLE_BEFORE_NS, step)
    saved = ["CLK"] + [f"Q{bit}" for bit in range(st.BITS)] + all_cell_nodes()
    return deck("Volrin march testbench: checkerboard and inverse at 100 MHz", program, control, saved)


def transient(step, stop, largest):
    """A transient with its own largest inner step, its saved vectors then put on a grid of step.

    ngspice takes tstep as the largest inner step unless tmax is given, which
    would tie the run time to the output grid. The interp option is not used
    because with tmax above tstep it returned a buffer output of several
    hundred volts.
    """
    return [f"tran {step}n {stop:.1f}n 0 {largest}n", "linearize"]


def waveform_control(step, stop, file, vectors, largest=0.2):
    return transient(step, stop, largest) + [
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata " + file + " " + " ".join(vectors),
    ]


def read_deck():
    program = read_program()
    selected = [st.array_column(bit, SHARE_ADDRESS & 3) for bit in range(st.BITS)]
    currents = [access_current(SHARE_ADDRESS >> 2, column, side) for column in selected for side in ("xal", "xar")]
    bitlines = [f"xm.{side}{column}" for column in range(st.COLUMNS) for side in ("bl", "blb")]
    amplifiers = [f"xm.xslice{bit}.{side}" for bit in range(st.BITS) for side in ("s", "sb")]
    nodes = ["CLK", "xm.SAE"] + [f"Q{bit}" for bit in range(st.BITS)] + bitlines + amplifiers
    vectors = [f"v({node})" for node in nodes] + currents
    step = 0.005
    control = waveform_control(step, program.end_ns - st.PERIOD_NS + 1.0, "read.txt", vectors)
    control += cell_samples("end", program.edge(len(program.cycles) - 1) - CELL_SAMPLE_BEFORE_NS, step)
    extra = injection_lines(program) + [".save " + " ".join(currents)]
    return deck("Volrin read testbench: write-then-read pairs at the array corners", program, control,
                nodes + all_cell_nodes(), extra)


def write_deck():
    program = write_program()
    rows = sorted({cycle.row for cycle in program.cycles if cycle.ce})
    nodes = [f"xm.WL{row}" for row in rows]
    for cycle in program.cycles[2:6]:
        for bit in range(st.BITS):
            column = st.array_column(bit, cycle.column)
            nodes += [st.cell_node(cycle.row, column, "q"), st.cell_node(cycle.row, column, "qb")]
    vectors = ["v(CLK)"] + [f"v({node})" for node in nodes]
    control = waveform_control(0.005, program.end_ns - st.PERIOD_NS + 1.0, "write.txt", vectors)
    return deck("Volrin write testbench: corner addresses, both polarities", program, control, ["CLK"] + nodes)


def energy_deck():
    program = energy_program()
    rows = sorted({cycle.row for cycle in program.cycles if cycle.ce})
    currents = [access_current(row, column, side)
                for row in rows for column in range(st.COLUMNS) for side in ("xal", "xar")]
    nodes = ["CLK", "xm.SAE", "xm.VDDP", "vdd_macro", "xm.VDDP_CONTROL", "xm.VDDP_DECODER", "xm.VDD_ARRAY"]
    nodes += [f"xm.VDDP_SLICE{bit}" for bit in range(st.BITS)]
    nodes += [f"xm.VDD_SLICE{bit}" for bit in range(st.BITS)]
    vectors = ["v(CLK)", "i(vsupply)"] + [f"v({node})" for node in nodes[1:]] + currents
    control = waveform_control(0.005, program.end_ns - st.PERIOD_NS + 1.0, "energy.txt", vectors)
    extra = [".save i(vsupply)"] + [f".save {vector}" for vector in currents]
    return deck("Volrin read energy testbench", program, control, nodes, extra)


def wake_deck():
    program, segments = wake_program()
    step = 0.02
    stop = program.end_ns - st.PERIOD_NS + 1.0
    pins = ["SLEEP", "xm.VDDP"] + [f"Q{bit}" for bit in range(st.BITS)]
    control = waveform_control(step, stop, "wake.txt", [f"v({node})" for node in pins], largest=0.5)
    for number, segment in enumerate(segments):
        at = program.edge(segment["last_read"] + 1) - CELL_SAMPLE_BEFORE_NS
        control += cell_samples(f"wake{number}", at, step)
    saved = pins + all_cell_nodes()
    return deck("Volrin wake testbench: three sleeps, entered around a write", program, control, saved)


def leak_deck():
    program, windows = leak_program()
    stop = max(end for _, end in windows.values())
    control = transient(0.5, stop, 2.0)[:1]
    # The charge is integrated on ngspice's own time points, because a grid of
    # output points would alias the clock's current spikes.
    for name, (start, end) in windows.items():
        for source in ("vsupply", "vdrive"):
            control.append(f"meas tran {name}_{source} integ i({source}) from={start:.1f}n to={end:.1f}n")
            control.append(f"echo sample {name}_{source} $&{name}_{source}")
    control += ["let end_time = time[length(time) - 1]", "echo sample end_s $&end_time"]
    # Trapezoidal integration rang at about 3 uA in the supply current here,
    # far above the leakage, so this testbench integrates with Gear's method.
    extra = [".option method=gear", ".save i(vsupply) i(vdrive)"]
    return deck("Volrin standby and retention leakage testbench: the clock stopped and running", program,
                control, [], extra)


# POWER-UP
# VDD ramps from 0 V, so the cells and every latch start wherever the ramp
# leaves them, and no .ic is given. The input drivers are powered from the
# start, as those of a host on its own supply would be, so CLK, CE and WE
# reach the macro at full swing while its supply is still low. Every input
# lands on a gate, so the drivers feed nothing into the unpowered macro.
POWER_UP_RAMP_NS = {"fast": 20.0, "slow": 1000.0}
POWER_UP_FIRST_EDGE_NS = {"fast": 5.0, "slow": 1200.0}  # the slow clock starts 200 ns after the ramp
POWER_UP_FIRST_WRITE_NS = {"fast": 55.0, "slow": 1200.0}
POWER_UP_LARGEST_NS = {"fast": 0.5, "slow": 4.0}
POWER_UP_STEP_NS = 0.02
POWER_UP_READY_V = 1.62  # the supply counts as up from the lowest specified VDD
POWER_UP_WORD = 0b0110
POWER_UP_ADDRESSES = (address(3, 1), address(12, 2))


def power_up_program(ramp):
    """Inputs from time 0, the first write and three reads after the ramp, then standby after the slow ramp.

    In the fast ramp CE and WE are high at the edges within the ramp, a
    pending write of the first write's word, and low from then to the first
    write. In the slow ramp the first write's inputs are held from time 0 and
    its edge is the clock's first. The first write puts POWER_UP_WORD at one
    address, the next its complement there, and the last the word again at
    another row and column, each read back, so every Q switches. Returns the
    program, the index of the first write, and the standby windows.
    """
    first, second = POWER_UP_ADDRESSES
    program = Program([], first_edge_ns=POWER_UP_FIRST_EDGE_NS[ramp], windowed=False, held_from_start=True)
    while program.end_ns < POWER_UP_FIRST_WRITE_NS[ramp]:
        request = program.end_ns < POWER_UP_RAMP_NS[ramp]
        program.cycles.append(Cycle(ce=request, we=True, address=first, data=POWER_UP_WORD))
    first_write = len(program.cycles)
    program.cycles += [
        Cycle(ce=True, we=True, address=first, data=POWER_UP_WORD),
        Cycle(ce=True, address=first),
        Cycle(ce=True, we=True, address=first, data=POWER_UP_WORD ^ 0b1111),
        Cycle(ce=True, address=first),
        Cycle(ce=True, we=True, address=second, data=POWER_UP_WORD),
        Cycle(ce=True, address=second),
        Cycle(),
    ]
    windows = {}
    if ramp == "slow":
        windows = standby(program, program.edge(len(program.cycles) - 1))
    return program, first_write, windows


def power_up_deck(ramp):
    program, _, windows = power_up_program(ramp)
    supply = f"pwl(0 0 {POWER_UP_RAMP_NS[ramp]:.1f}n {{vdd}})"
    nodes = ["CLK", "vdd_macro", "xm.HOLD", "xm.IDLE", "xm.WLEN"] + [f"xm.WL{row}" for row in range(st.ROWS)]
    nodes += [f"Q{bit}" for bit in range(st.BITS)]
    stop = max([end for _, end in windows.values()] + [program.edge(len(program.cycles) - 1) + 1.0])
    control = transient(POWER_UP_STEP_NS, stop, POWER_UP_LARGEST_NS[ramp])[:1]
    for name, (start, end) in windows.items():
        control.append(f"meas tran {name} integ i(vsupply) from={start:.1f}n to={end:.1f}n")
        control.append(f"echo sample {name} $&{name}")
    control += ["linearize", "set wr_singlescale", "set wr_vecnames",
                "wrdata power_up.txt " + " ".join(f"v({node})" for node in nodes)]
    title = {"fast": "0 to VDD in 20 ns with the clock running", "slow": "0 to VDD in 1 us with the clock stopped"}
    lines = st.header(f"Volrin power-up testbench: {title[ramp]}", supply)
    lines += [""] + st.input_sources(program) + [""]
    lines += saves(nodes) + [""]
    if windows:
        # The standby current is integrated on ngspice's own time points with Gear's
        # method, as in the leakage testbench, where trapezoidal integration rang.
        lines += [".save i(vsupply)", ".option method=gear"]
    lines += [".control", "set num_threads=1"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


# CO-SIMULATION
# The self-test controller RTL runs in Icarus through d_cosim and drives the
# macro for march C- elements one (up w0) and two (up r0 w1) over 16 words.
COSIM_WORDS = 16
COSIM_RESET_RELEASE_NS = 2.0

# USER READ
# Every read of the march expects 0 and Q is low from power-up, so before the
# test starts a user read through the controller's pass-through returns 1111
# from a word outside the test. The march's first r0 must then pull Q low.
COSIM_USER_READ_EDGE = 2
COSIM_USER_READ = Cycle(ce=True, address=address(15, 3))
COSIM_USER_WORD = 0b1111
COSIM_USER_INPUTS = ["CE", "WE"] + [f"A{bit}" for bit in reversed(range(6))]

# TEST rises once the user read has ended and is first taken at edge 3. Start
# follows two edges later and the wait four more, so the first write is taken
# at edge 10.
COSIM_TEST_RISE_NS = 35.0
COSIM_FIRST_OPERATION = 10
COSIM_SPARE_CYCLES = 2
COSIM_BRIDGE_DELAY_PS = 10
COSIM_STEP_NS = 0.1
COSIM_DRIVEN = ["CE", "WE"] + [f"A{bit}" for bit in reversed(range(6))] + \
    [f"D{bit}" for bit in reversed(range(st.BITS))] + ["SLEEP"]


def cosim_operations():
    """The march's operations in order, each with its element: up w0, then up r0 w1."""
    first = [(1, Cycle(ce=True, we=True, address=word, data=0)) for word in range(COSIM_WORDS)]
    second = []
    for word in range(COSIM_WORDS):
        second += [(2, Cycle(ce=True, address=word)), (2, Cycle(ce=True, we=True, address=word, data=0b1111))]
    return first + second


def cosim_program():
    """The operations at the edges where the controller is expected to issue them.

    The program sets the clock and the cells' starting values. Each word
    starts at the complement of its first write, so the w0 element flips
    every one of its cells. The user read is the only access before the test.
    """
    cycles = [Cycle() for _ in range(COSIM_FIRST_OPERATION)]
    cycles[COSIM_USER_READ_EDGE] = COSIM_USER_READ
    cycles += [cycle for _, cycle in cosim_operations()]
    cycles += [Cycle() for _ in range(COSIM_SPARE_CYCLES)]
    return Program(cycles, presets={COSIM_USER_READ.address: COSIM_USER_WORD})


def cosim_cells():
    """Both nodes of every cell of the tested words."""
    nodes = []
    for word in range(COSIM_WORDS):
        for bit in range(st.BITS):
            column = st.array_column(bit, word & 3)
            nodes += [st.cell_node(word >> 2, column, side) for side in ("q", "qb")]
    return nodes


def cosim_amplifiers():
    return ["xm.SAE"] + [f"xm.xslice{bit}.{side}" for bit in range(st.BITS) for side in ("s", "sb")]


def cosim_vectors():
    pins = ["CLK"] + COSIM_DRIVEN + [f"Q{bit}" for bit in range(st.BITS)] + ["fail", "rst_n"]
    return pins + cosim_amplifiers() + cosim_cells()


def user_changes(program, name):
    """Steps of one user input, a quarter period after the rising edges around the falling edge that takes it."""
    changes = []
    for index, cycle in enumerate(program.cycles[:COSIM_FIRST_OPERATION]):
        if not cycle.ce:
            continue
        if name == "CE":
            level = 1
        elif name == "WE":
            level = int(cycle.we)
        else:
            level = (cycle.address >> int(name[1:])) & 1
        if level:
            changes += [(program.edge(index) - 0.75 * st.PERIOD_NS, 1), (program.edge(index) + 0.25 * st.PERIOD_NS, 0)]
    return changes


def cosim_lines(program):
    """The controller, its bridges, its start and reset, the clock, and the kit buffers to the macro."""
    delay = f"{COSIM_BRIDGE_DELAY_PS}p"
    users = [f"user_{name.lower()}" for name in COSIM_USER_INPUTS]
    sensed = ["CLK", "rst_n", "test"] + users + [f"Q{bit}" for bit in reversed(range(st.BITS))]
    outputs = [f"{name.lower()}_logic" for name in COSIM_DRIVEN] + ["busy_logic", "done_logic", "fail_logic"]
    driven = [f"{name.lower()}_source" for name in COSIM_DRIVEN]
    lines = [
        "* CONTROLLER",
        f'.model controller d_cosim simulation="ivlng" sim_args=["./cosim_top"] delay={delay}',
        f".model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={delay} fall_delay={delay}",
        f".model to_analog dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
        f"t_rise={st.EDGE_NS}n t_fall={st.EDGE_NS}n",
        "asense [" + " ".join(sensed) + "] [" + " ".join(f"{name.lower()}_logic" for name in sensed) + "] to_logic",
        "acontroller [" + " ".join(f"{name.lower()}_logic" for name in sensed) + "] [" + " ".join(outputs) +
        "] controller",
        "adrive [" + " ".join(outputs[:len(driven)] + ["fail_logic"]) + "] [" + " ".join(driven + ["fail"]) +
        "] to_analog",
        "",
        "* RESET AND START",
        f"vrst_n rst_n 0 {st._pwl(st._steps(0, [(COSIM_RESET_RELEASE_NS, 1)]))}",
        f"vtest test 0 {st._pwl(st._steps(0, [(COSIM_TEST_RISE_NS, 1)]))}",
        "",
        "* USER INPUTS",
    ]
    for name, user in zip(COSIM_USER_INPUTS, users):
        changes = user_changes(program, name)
        lines.append(f"v{user} {user} 0 {st._pwl(st._steps(0, changes)) if changes else 0}")
    lines += [
        "",
        "* INPUT DRIVERS",
        f"vclk clk_source 0 {st._pwl(st._steps(0, st.clock_changes(program)))}",
        "xdrive_clk clk_source 0 0 vdrive vdrive CLK sky130_fd_sc_hd__buf_2",
    ]
    for name, source in zip(COSIM_DRIVEN, driven):
        lines.append(f"xdrive_{name.lower()} {source} 0 0 vdrive vdrive {name} sky130_fd_sc_hd__buf_2")
    return lines


def cosim_deck():
    program = cosim_program()
    stop = program.end_ns - st.PERIOD_NS + 1.0
    lines = st.header("Volrin co-simulation testbench: the self-test controller RTL drives the macro")
    lines.append("")
    lines += cosim_lines(program)
    lines.append("")
    lines += st.initial_conditions(st.initial_cells(program))
    lines.append("")
    lines += saves(cosim_vectors())
    lines.append("")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines += [
        "* The controller is compiled into the run's folder before the circuit is read. ngspice lowers the case",
        "* of a pre_ line, so the sources are reached by the relative path that git gives. After a failed compile",
        "* the echoed error voids the run, but ngspice can hang on the missing file until the time limit.",
        "pre_shell iverilog -g2012 -s cosim_top -o cosim_top `git rev-parse --show-cdup`tb/cosim_top.sv"
        " `git rev-parse --show-cdup`rtl/volrin_bist.sv || echo error: the controller did not compile",
    ]
    lines += waveform_control(COSIM_STEP_NS, stop, "cosim.txt", [f"v({node})" for node in cosim_vectors()])
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


DECKS = {
    "march.sp": march_deck,
    "read.sp": read_deck,
    "write.sp": write_deck,
    "energy.sp": energy_deck,
    "wake.sp": wake_deck,
    "leak.sp": leak_deck,
    "power_up_fast.sp": lambda: power_up_deck("fast"),
    "power_up_slow.sp": lambda: power_up_deck("slow"),
    "cosim.sp": cosim_deck,
}


def main(folder=HERE):
    for name, build in DECKS.items():
        with open(os.path.join(folder, name), "w") as stream:
            stream.write(build())


if __name__ == "__main__":
    main(*sys.argv[1:])
