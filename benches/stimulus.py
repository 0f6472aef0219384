"""Stimulus, expected data and common deck text for the whole-macro testbenches."""
import os
from dataclasses import dataclass, field

ROWS = 16
COLUMNS = 16
BITS = 4
PERIOD_NS = 10.0
EDGE_NS = 0.1  # source edges ahead of the kit buffers
FIRST_EDGE_NS = 10.0

# INPUT WINDOW
# Inputs hold their value only from SETUP_NS before a rising CLK edge to
# HOLD_NS after it, and the complement otherwise.
SETUP_NS = 1.0
HOLD_NS = 0.5

@dataclass
class Cycle:
    """One clock cycle: an access, or nothing when ce is False."""
    ce: bool = False
    we: bool = False
    address: int = 0
    data: int = 0
    taken: bool = True  # False where the macro must ignore the access (asleep)
    high_ns: float = PERIOD_NS / 2  # CLK high time from this cycle's edge

    @property
    def row(self):
        return self.address >> 2

    @property
    def column(self):
        return self.address & 3


@dataclass
class Sleep:
    """SLEEP rises at rise_ns and falls at fall_ns; the clock may stop in between."""
    rise_ns: float
    fall_ns: float
    clock_stop_ns: float = None
    clock_restart_ns: float = None


@dataclass
class Program:
    cycles: list
    sleeps: list = field(default_factory=list)
    first_edge_ns: float = FIRST_EDGE_NS
    presets: dict = field(default_factory=dict)  # address -> word held by .ic
    background: object = None  # (row, column) -> value of cells never written
    windowed: bool = True  # inputs inverted outside their setup and hold window
    held_from_start: bool = False  # inputs at the first cycle's values from time 0, not at their complement
    clock_stops: list = field(default_factory=list)  # (start_ns, end_ns) with no rising CLK edge, awake

    def edge(self, index):
        return self.first_edge_ns + index * PERIOD_NS

    @property
    def end_ns(self):
        return self.edge(len(self.cycles))


def address(row, column):
    return (row << 2) | column


def array_column(bit, column):
    return BITS * bit + column


def word_bits(word):
    return [(word >> bit) & 1 for bit in range(BITS)]


def checkerboard(row, column):
    """Row-plus-column checkerboard of cells that the testbench never writes."""
    return (row + column) & 1


def word_checkerboard_word(address_value):
    """0101 at addresses whose row plus column is even, 1010 at the others."""
    row, column = address_value >> 2, address_value & 3
    return 0b0101 if (row + column) % 2 == 0 else 0b1010


def word_checkerboard(row, array_col):
    """Cell value of the word checkerboard, so that neighbouring words and bits differ."""
    bit, column = divmod(array_col, BITS)
    return (word_checkerboard_word(address(row, column)) >> bit) & 1


# CELL STATE

def initial_cells(program):
    """Cell values by .ic: complement of the first written value, else the checkerboard."""
    background = program.background or checkerboard
    cells = {(row, column): background(row, column)
             for row in range(ROWS) for column in range(COLUMNS)}
    seen = set(program.presets)
    for cycle in program.cycles:
        if not (cycle.ce and cycle.we) or cycle.address in seen:
            continue
        seen.add(cycle.address)
        for bit, value in enumerate(word_bits(cycle.data)):
            cells[(cycle.row, array_column(bit, cycle.column))] = 1 - value
    for address_value, word in program.presets.items():
        for bit, value in enumerate(word_bits(word)):
            cells[(address_value >> 2, array_column(bit, address_value & 3))] = value
    return cells


def apply(cells, cycle):
    """Cell values after one cycle, and the word that a read returns."""
    if not (cycle.ce and cycle.taken):
        return cells, None
    if cycle.we:
        cells = dict(cells)
        for bit, value in enumerate(word_bits(cycle.data)):
            cells[(cycle.row, array_column(bit, cycle.column))] = value
        return cells, None
    word = sum(cells[(cycle.row, array_column(bit, cycle.column))] << bit for bit in range(BITS))
    return cells, word


def replay(program):
    """Words that the reads return, by cycle, and the cells just before each cycle and after the last."""
    cells = initial_cells(program)
    words, states = {}, []
    for index, cycle in enumerate(program.cycles):
        states.append(cells)
        cells, word = apply(cells, cycle)
        if word is not None:
            words[index] = word
    states.append(cells)
    return words, states


def cell_node(row, column, side):
    return f"xm.xarray.xr{row}c{column}.{side}"


# SOURCES

def _pwl(points, per_line=8):
    """PWL text from (time_ns, level) pairs; level is 0 or 1, scaled to vdd."""
    body = [f"{time:.4f}n {'{vdd}' if level else '0'}" for time, level in points]
    rows = [" ".join(body[start:start + per_line]) for start in range(0, len(body), per_line)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def _steps(initial, changes):
    """Points of a signal that starts at initial and steps at each (time_ns, level)."""
    points = [(0.0, initial)]
    level = initial
    for time, new in sorted(changes):
        if new == level:
            continue
        points.append((time - EDGE_NS / 2, level))
        points.append((time + EDGE_NS / 2, new))
        level = new
    return points


def clock_changes(program):
    """Rising edges at each cycle's edge, falling after its high time; stops during a sleep that says so."""
    changes = []
    stops = [(s.clock_stop_ns, s.clock_restart_ns) for s in program.sleeps if s.clock_stop_ns is not None]
    stops += program.clock_stops
    for index in range(len(program.cycles) + 1):
        rise = program.edge(index)
        high = program.cycles[index].high_ns if index < len(program.cycles) else PERIOD_NS / 2
        fall = rise + high
        if any(start <= rise < end for start, end in stops):
            continue
        changes.append((rise, 1))
        changes.append((fall, 0))
    return changes


def windowed_changes(program, value_of):
    """Value in the window around each edge, and its complement between windows.

    Without the window each value is simply held from SETUP_NS before its
    edge to SETUP_NS before the next one.
    """
    changes = []
    for index, cycle in enumerate(program.cycles):
        edge = program.edge(index)
        value = value_of(cycle)
        changes.append((edge - SETUP_NS, value))
        if program.windowed:
            changes.append((edge + HOLD_NS, 1 - value))
    first = value_of(program.cycles[0])
    if not program.held_from_start:
        first = 1 - first
    return first, changes


def input_sources(program):
    """PWL sources and kit buffers for every macro input."""
    signals = {}
    signals["CE"] = windowed_changes(program, lambda c: int(c.ce))
    signals["WE"] = windowed_changes(program, lambda c: int(c.we))
    for bit in range(6):
        signals[f"A{bit}"] = windowed_changes(program, lambda c, b=bit: (c.address >> b) & 1)
    for bit in range(BITS):
        signals[f"D{bit}"] = windowed_changes(program, lambda c, b=bit: (c.data >> b) & 1)
    signals["CLK"] = (0, clock_changes(program))
    sleep_changes = []
    for sleep in program.sleeps:
        sleep_changes += [(sleep.rise_ns, 1), (sleep.fall_ns, 0)]
    signals["SLEEP"] = (0, sleep_changes)

    lines = ["* INPUT DRIVERS"]
    for name, (initial, changes) in signals.items():
        source = name.lower() + "_source"
        lines.append(f"v{name.lower()} {source} 0 {_pwl(_steps(initial, changes))}")
        lines.append(f"xdrive_{name.lower()} {source} 0 0 vdrive vdrive {name} sky130_fd_sc_hd__buf_2")
    return lines


# DECK TEXT

MACRO_PORTS = ("CLK CE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 SLEEP vdd_macro 0")


def header(title, supply="{vdd}"):
    """Deck title, includes, supplies and the macro with its loads; supply is the value of vsupply."""
    return [
        f"* {title}",
        "* Generated by benches/gen_decks.py from benches/stimulus.py; edit those, not this file.",
        ".include spice/array.spice",
        ".include spice/bit_slice.spice",
        ".include spice/volrin.spice",
        ".option klu",
        ".csparam vsup={vdd}",
        "",
        "* SUPPLIES",
        f"vsupply vdd_pin 0 {supply}",
        "rsupply vdd_pin vdd_macro 1",
        "vdrive vdrive 0 {vdd}",
        "",
        "* MACRO AND OUTPUT LOADS",
        f"xm {MACRO_PORTS} volrin",
    ] + [
        line for bit in range(BITS) for line in (
            f"xload{bit} Q{bit} 0 0 vdrive vdrive qload{bit} sky130_fd_sc_hd__inv_4",
            f"cwire{bit} Q{bit} 0 10f",
        )
    ]


# IDLE STATE
# At time 0 the macro is awake and idle with CLK low, its input latches open on
# the pins' levels and every other latch at rest. The operating point starts
# from that state by nodesets. Only the latches' levels are written here, and
# the rest follow by switching the netlists of spice/ at those inputs: a node
# takes 1 through a conducting PMOS from a 1, and 0 through a conducting NMOS
# from a 0. A node reached both ways, or only through a threshold drop, is
# left to the solver.

SPICE = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "spice")
NETLISTS = ("volrin", "power_switch", "control", "row_decoder", "bitcell", "bit_slice", "column", "column_mux",
            "conveyor", "sense_amp", "write_driver", "output_latch")
MACRO = "xm"
CONTROL = "xm.xcontrol"
POWER = "xm.xpower"

# VDDP and its branches are left out. Given beside the latches alone, they
# sent the read at tt into gmin stepping, and beside the rest they took the
# read at ss_cold 39 iterations in place of 31.
SUPPLIES = ("VDDP", "VDDP_CONTROL", "VDDP_DECODER", "VDD_ARRAY") + \
    tuple(f"VDDP_SLICE{bit}" for bit in range(BITS)) + tuple(f"VDD_SLICE{bit}" for bit in range(BITS))


def control_latches(ce=0, we=0):
    """Levels of the control block's latches with no access in flight and CLK low.

    The CE and WE latches are open then, so they carry their pins' levels ce
    and we. The data latches open only ahead of a write and are given the
    pins' levels as well.
    """
    return {
        "act": 0, "keep_n": 1, "start_n": 1,  # access latch
        "done": 0, "doneb": 1,
        "zs": 1, "saei": 0,  # sense enable latch
        "zw": 1, "wti": 0,  # write timer latch
        "ce_x": 1 - ce, "cel": ce, "we_x": 1 - we, "wel": we, "welb": 1 - we,
    }


POWER_LATCHES = {
    "power_good": 1, "por": 0,  # power-on reset over
    "hold_state": 0, "hold_clear": 1,
    "sleep_sync": 0, "sync_b": 1,
    "armed": 0, "armed_b": 1,
    "strong_on": 1, "strong_wait": 0,  # strong header stage on
}

# The off cells of the replica column hold q high. Left free, they sat
# balanced at 0.68 V in the operating point at tt and fell to q high within
# 5 ns.
REPLICA_OFF_CELLS = range(2, 16)


def latch_levels(pins):
    """Levels of every latch of the idle macro, by node."""
    levels = {f"{CONTROL}.{node}": level for node, level in control_latches(pins["CE"], pins["WE"]).items()}
    for bit in range(BITS):
        data = pins[f"D{bit}"]
        levels.update({f"{CONTROL}.d{bit}_x": 1 - data, f"{CONTROL}.dl{bit}": data})
    levels.update({f"{POWER}.{node}": level for node, level in POWER_LATCHES.items()})
    for cell in REPLICA_OFF_CELLS:
        levels.update({f"{CONTROL}.xrc{cell}.q": 1, f"{CONTROL}.xrc{cell}.qb": 0})
    for bit in range(BITS):
        levels.update({f"{MACRO}.xslice{bit}.xlat.x": 0, f"{MACRO}.xslice{bit}.xlat.xb": 1})  # Q low
    return levels


def read_netlists():
    """Subcircuits of spice/ by name, each its ports and its instances (name, nodes, model)."""
    circuits = {}
    for name in NETLISTS:
        lines = []
        with open(os.path.join(SPICE, name + ".spice")) as stream:
            for line in stream:
                line = line.strip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                elif line and not line.startswith("*"):
                    lines.append(line)
        current = None
        for line in lines:
            words = [word for word in line.split() if "=" not in word]
            if words[0].lower() == ".subckt":
                current = words[1]
                circuits[current] = (words[2:], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0] in "XxRr":
                circuits[current][1].append((words[0], words[1:-1], words[-1]))
    return circuits


def flatten(circuits, cell, prefix, nets, devices):
    """Append the devices of cell as (kind, node, gate, node); kind n, p or r (always on)."""
    _, body = circuits[cell]

    def net(node):
        return nets.get(node, prefix + node.lower())

    for name, nodes, model in body:
        if name[0] in "Rr":
            devices.append(("r", net(nodes[0]), None, net(nodes[1])))
        elif "nfet" in model or "pfet" in model:
            devices.append(("n" if "nfet" in model else "p", net(nodes[0]), net(nodes[1]), net(nodes[2])))
        elif model in circuits and model != "array":
            inner = dict(zip(circuits[model][0], [net(node) for node in nodes]))
            flatten(circuits, model, prefix + name.lower() + ".", inner, devices)


def switch_levels(devices, fixed, latches, passes=200):
    """Logic levels of the nodes that a strong path sets, with the latches where nothing drives them."""
    levels = {**latches, **fixed}
    for _ in range(passes):
        pulls = {}
        for kind, one, gate, other in devices:
            if kind == "r":
                carried = (0, 1)
            elif levels.get(gate) == (1 if kind == "n" else 0):
                carried = (0,) if kind == "n" else (1,)
            else:
                continue
            for source, target in ((one, other), (other, one)):
                if levels.get(source) in carried and target not in fixed:
                    pulls.setdefault(target, set()).add(levels[source])
        settled = {**latches, **fixed}
        for node, values in pulls.items():
            if len(values) == 1:
                settled[node] = values.pop()
            else:
                settled.pop(node, None)
        if settled == levels:
            return levels
        levels = settled
    raise RuntimeError("the idle levels did not settle")


def macro_devices():
    circuits = read_netlists()
    nets = dict(zip(circuits["volrin"][0], MACRO_PORTS.lower().split()))
    devices = []
    flatten(circuits, "volrin", MACRO + ".", nets, devices)
    return devices


def idle_levels(pins):
    """Levels of the idle macro's nodes at the given pin levels, VDDP and its branches left out."""
    fixed = {"vdd_macro": 1, "0": 0, "clk": 0, "sleep": 0, **{pin.lower(): level for pin, level in pins.items()}}
    levels = switch_levels(macro_devices(), fixed, latch_levels(pins))
    supplies = {f"{MACRO}.{net}".lower() for net in SUPPLIES}
    return {node: level for node, level in levels.items() if node not in fixed and node not in supplies}


# Inside the slices only the nets between their blocks are given. The drawn
# slice's extraction names a block's own node xlat_x where the schematic has
# xlat.x, and ngspice voids a run whose nodeset with {vdd} names a missing node
# (a plain number only warns). The output latch is steered by its low side
# under the extracted name.
def in_slice_block(node):
    return node.startswith(f"{MACRO}.xslice") and node.count(".") > 2


def pin_levels(program):
    """Every input pin but CLK and SLEEP at time 0, by name."""
    levels = {"CE": windowed_changes(program, lambda c: int(c.ce))[0],
              "WE": windowed_changes(program, lambda c: int(c.we))[0]}
    for bit in range(6):
        levels[f"A{bit}"] = windowed_changes(program, lambda c, b=bit: (c.address >> b) & 1)[0]
    for bit in range(BITS):
        levels[f"D{bit}"] = windowed_changes(program, lambda c, b=bit: (c.data >> b) & 1)[0]
    return levels


def initial_levels(program):
    """CE and WE at the pins at time 0."""
    levels = pin_levels(program)
    return levels["CE"], levels["WE"]


IDLE_PINS = {"CE": 0, "WE": 0, **{f"A{bit}": 0 for bit in range(6)}, **{f"D{bit}": 0 for bit in range(BITS)}}


def initial_conditions(cells, pins=IDLE_PINS):
    lines = [
        "* IDLE STATE",
        "* The operating point at full VDD is no power-up, and at tt and 105 C it left a write in flight",
        "* that flipped a cell before the first edge. The macro is steered to idle by nodesets, and the",
        "* power-up testbenches show the real ramp. With only the latches given, ngspice fell back to gmin",
        "* stepping at fs_cold (up to 18 minutes for the operating point) and left the replica column's",
        "* off cells or the output latches balanced, so every node that the idle macro sets is given.",
    ]
    levels = idle_levels(pins)
    lines += [f".nodeset v({node})={'{vdd}' if level else '0'}" for node, level in sorted(levels.items())
              if not in_slice_block(node)]
    lines += [f".nodeset v({MACRO}.xslice{bit}.xlat_x)=0" for bit in range(BITS)]
    lines.append("* CELLS")
    for (row, column), value in sorted(cells.items()):
        high, low = ("q", "qb") if value else ("qb", "q")
        lines.append(f".ic v({cell_node(row, column, high)})={{vdd}} v({cell_node(row, column, low)})=0")
    return lines


def sample_lines(name, vector, time_ns, step_ns):
    """Echo one value of a linearized vector as 'sample NAME VALUE'."""
    index = int(round(time_ns / step_ns))
    return [f"let s = {vector}[{index}]", f"echo sample {name} $&s"]
