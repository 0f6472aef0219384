import os
import shutil

import numpy as np
import pytest

import measure
import model
import read
import stimulus as st
from gen_decks import energy_program, read_program
from waveforms import grid, levels

VDD = 1.8
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus is not installed")


# CONTROL DECK

def control_table(sae_write_cycle=None, slow_read=4):
    """Control deck waveforms with known stage delays; the read in slow_read has a later SAE."""
    time = grid(model.CONTROL_STOP_NS)
    clock, wlen, sae, lat, idle, hold = [], [], [], [], [], [(81.0, 1)]
    wordlines = {row: [] for row in model.CONTROL_ROWS}
    currents = {name: np.zeros(time.shape) for name in model.CONTROL_BRANCHES}
    for cycle in range(9):
        edge = model.CONTROL_FIRST_EDGE_NS + cycle * model.PERIOD_NS
        clock += [(edge, 1), (edge + 5.0, 0)]
        if cycle in model.CONTROL_READS or cycle in model.CONTROL_WRITES:
            row = model.CONTROL_READS.get(cycle, model.CONTROL_WRITES.get(cycle))
            extra = 0.3 if cycle == slow_read else 0.0
            wlen += [(edge + 0.4, 1), (edge + 1.6, 0)]
            wordlines[row] += [(edge + 0.7, 1), (edge + 1.7, 0)]
            idle += [(edge + 0.2, 0), (edge + 3.0, 1)]
            if cycle in model.CONTROL_READS or cycle == sae_write_cycle:
                sae += [(edge + 1.2 + extra, 1), (edge + 2.5, 0)]
                lat += [(edge + 1.6 + extra, 1), (edge + 2.6, 0)]
            # 1 mA drawn from the control branch for 1 ns in each access
            inside = (time >= edge) & (time < edge + 1.0)
            currents["i(vbranch_control)"][inside] = -1e-3
    table = {"time": time, "v(clk)": levels(time, 0, clock, VDD)}
    for name, changes, initial in (("v(wlen)", wlen, 0), ("v(sae)", sae, 0), ("v(lat)", lat, 0),
                                   ("v(idle)", idle, 1), ("v(hold)", hold, 0)):
        table[name] = levels(time, initial, changes, VDD)
    for row, changes in wordlines.items():
        table[f"v(wl{row})"] = levels(time, 0, changes, VDD)
    table.update(currents)
    return table


def test_control_stages_take_the_slowest_read():
    stages = model.control_stages(control_table(), VDD)
    assert stages["clock_latch_ns"] == pytest.approx(0.4, abs=0.01)
    assert stages["decode_wordline_ns"] == pytest.approx(0.3, abs=0.01)
    assert stages["replica_sae_ns"] == pytest.approx(0.8, abs=0.01)
    assert stages["lat_after_sae_ns"] == pytest.approx(0.4, abs=0.01)
    assert stages["access_end_ns"] == pytest.approx(3.0, abs=0.01)


def test_control_stages_pick_the_slow_read_wherever_it_is():
    early = model.control_stages(control_table(slow_read=1), VDD)
    late = model.control_stages(control_table(slow_read=7), VDD)
    assert early["replica_sae_ns"] == pytest.approx(late["replica_sae_ns"], abs=0.01) == pytest.approx(0.8, abs=0.01)


def test_sae_in_a_write_fails():
    with pytest.raises(measure.MeasureError):
        model.control_stages(control_table(sae_write_cycle=2), VDD)


def test_missing_vector_fails():
    table = control_table()
    del table["v(wl15)"]
    with pytest.raises(measure.MeasureError):
        model.control_stages(table, VDD)


def test_control_energy_and_currents():
    energies = model.control_energies(control_table(), VDD)
    # 1 mA for 1 ns is 1 pC, so 1.8 pJ at 1.8 V
    assert energies["read_pj"] == pytest.approx(1.8, rel=0.01)
    assert energies["write_pj"] == pytest.approx(1.8, rel=0.01)
    assert energies["idle_cycle_pj"] == pytest.approx(0.0, abs=1e-6)


def test_mean_current_unit_and_sign():
    time = grid(20.0)
    table = {"time": time, "i(v)": np.full(time.shape, -2e-6)}
    assert model.mean_ua(table, "i(v)", 5.0, 15.0) == pytest.approx(2.0, rel=1e-3)
    assert model.charge_pc(table, "i(v)", 5.0, 15.0) == pytest.approx(0.02, rel=1e-3)


# SLICE DECK

def slice_table(delays):
    time = grid(model.SLICE_STOP_NS)
    sae, q = [], []
    level = 0
    for cycle, delay in zip(model.SLICE_READS, delays):
        edge = cycle * model.PERIOD_NS
        sae += [(edge + 1.0, 1), (edge + 2.5, 0)]
        level = 1 - level
        q.append((edge + 1.0 + delay, level))
    return {"time": time, "v(sae)": levels(time, 0, sae, VDD), "v(q)": levels(time, 0, q, VDD),
            "i(vvddp)": np.zeros(time.shape), "i(vvdd)": np.zeros(time.shape)}


def test_slice_takes_the_slowest_sae_to_q():
    figures = model.slice_figures(slice_table([0.5, 0.9, 0.6, 0.7]), VDD)
    assert figures["amplifier_q_ns"] == pytest.approx(0.9, abs=0.01)


def test_slice_read_that_does_not_switch_fails():
    table = slice_table([0.5, 0.9, 0.6, 0.7])
    table["v(q)"] = np.zeros(table["time"].shape)
    with pytest.raises(measure.MeasureError):
        model.slice_figures(table, VDD)


# PRINTED FIGURES AND PARAMETERS

def test_printed_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("wake_delay_ns = 5.68\nother = 1\nlowtime_ns = 7.8\n")
    assert model.printed_figures(str(log), ("wake_delay_ns", "lowtime_ns")) == {"wake_delay_ns": 5.68,
                                                                                   "lowtime_ns": 7.8}
    with pytest.raises(measure.MeasureError):
        model.printed_figures(str(log), ("wake_delay_ns", "sleep_ua"))
    log.write_text("wake_delay_ns = nan5\n")
    with pytest.raises(measure.MeasureError):
        model.printed_figures(str(log), ("wake_delay_ns",))
    with pytest.raises(measure.MeasureError):
        model.printed_figures(str(tmp_path / "none.log"), ("wake_delay_ns",))


def test_error_pct():
    assert model.error_pct(2.0, 2.5) == pytest.approx(20.0)
    assert model.error_pct(3.0, 2.5) == pytest.approx(20.0)
    with pytest.raises(measure.MeasureError):
        model.error_pct(2.0, 0.0)


# DECK TEXT

def test_compose_drops_listed_cells_and_adds_kit_cells(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 a b c d e\n.ends\n"
                   ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    body = [".include spice/bit_slice.spice", ".include spice/array.spice",
            "xb a 0 0 v v b sky130_fd_sc_hd__buf_2"]
    text = model.compose("title", body, "h.spice", "n.spice", str(kit))
    assert "bit_slice.spice" not in text
    assert f".include {os.path.join(model.ROOT, 'spice/array.spice')}" in text
    assert ".subckt sky130_fd_sc_hd__buf_2" in text and "inv_1" not in text
    assert text.splitlines()[0] == "title"
    with pytest.raises(model.BenchError):
        model.compose("title", ["x a sky130_fd_sc_hd__nand4_1"], "h", "n", str(kit))


def test_block_decks_keep_their_circuits():
    control = "\n".join(model.control_deck())
    assert control.count(" precharge precharge ") == 32 and "Vbranch_array sup_array sup 0" in control
    text = "\n".join(model.slice_deck(0.7, 0.4, 0.3))
    assert ".param twl=0.7000n ton={twl-0.15n} toff=2.5000n" in text and "lat_d=0.3000n" in text
    late = "\n".join(model.slice_deck(0.6, 1.2, 0.4))
    assert "toff=3.2000n" in late
    assert text.count(" vcells 0 bitcell") == 64


# MODEL TRACE

def test_x_never_crosses_toward_the_value_that_follows():
    changes = [(0.0, "0000"), (11.0, "xxxx"), (12.0, "0101"), (21.0, "xxxx")]
    bit0 = model.bit_levels(changes, 0)
    bit1 = model.bit_levels(changes, 1)
    assert bit0 == [(0.0, 0.0), (11.0, 0.0), (12.0, 1.0), (21.0, 0.5)]
    assert bit1 == [(0.0, 0.0), (11.0, 1.0), (12.0, 0.0), (21.0, 0.5)]


def test_garbled_or_cut_trace_fails(tmp_path):
    trace = tmp_path / "trace.txt"
    trace.write_text("q 100 0101\nenergy 5000 1.5\nreads 3\n")
    with pytest.raises(measure.MeasureError):
        model.parse_trace(str(trace))
    trace.write_text("q 100 0101 7\ndone\n")
    with pytest.raises(measure.MeasureError):
        model.parse_trace(str(trace))
    trace.write_text("q 100 0101\nenergy 5000 1.5\nreads 3\ndone\n")
    q, energy, counters = model.parse_trace(str(trace))
    assert q == [(0.1, "0101")] and energy == [(5.0, 1.5)] and counters == {"reads": 3.0}


def synthetic_q(program, delay, unknown_from=None):
    """Q changes of a model that is X from unknown_from ns after each read's edge and valid at delay."""
    words, _ = st.replay(program)
    changes = [(0.0, "0000")]
    for index, word in sorted(words.items()):
        edge = program.edge(index)
        if unknown_from is not None:
            changes.append((edge + unknown_from, "xxxx"))
        changes.append((edge + delay, format(word, "04b")))
    return changes


def test_model_access_is_taken_as_the_read_testbench_takes_it():
    program = read_program()
    stop = program.end_ns - st.PERIOD_NS + 1.0
    for delay in (1.7, 3.4):
        table = model.model_table(program, synthetic_q(program, delay, unknown_from=1.0), VDD, stop)
        times = [value for _, value in read.access_times(table, program, VDD)]
        assert max(times) == pytest.approx(delay, abs=0.005)


def test_model_left_unknown_fails():
    program = read_program()
    changes = synthetic_q(program, 2.0)
    changes.append((program.edge(len(program.cycles) - 2) + 3.0, "xxxx"))
    table = model.model_table(program, sorted(changes), VDD, program.end_ns)
    with pytest.raises(measure.MeasureError):
        read.access_times(table, program, VDD)


def test_energy_per_read():
    program = energy_program()
    reads = [index for index, cycle in enumerate(program.cycles) if cycle.ce and not cycle.we]
    samples, total = [], 0.0
    for index in range(len(program.cycles)):
        if index in reads:
            total += 2.0 if index == reads[0] else 1.5
        samples.append((program.edge(index) + 5.0, total))
    assert model.model_energy_per_read(samples, program) == pytest.approx(1.5)


# EVENTS AND THE MODEL IN ICARUS

def test_events_follow_the_input_window():
    program = read_program()
    events = model.pin_events(program)
    clock = [at for at, pin, level in events if pin == "CLK" and level == 1]
    assert clock[:2] == [10000, 20000]
    for index, cycle in enumerate(program.cycles):
        edge = int(program.edge(index) * 1000)
        ce = [(at, level) for at, pin, level in events if pin == "CE" and at < edge + 500]
        assert ce[-1][1] == int(cycle.ce) and not edge - 1000 < ce[-1][0] < edge + 500


@needs_icarus
def test_model_access_is_the_sum_of_its_stages(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("clock_latch_ns 0.5\ndecode_wordline_ns 0.4\nreplica_sae_ns 0.6\namplifier_q_ns 1.1\n")
    program = read_program()
    q, _, counters = model.run_model(str(tmp_path), "read", program, program.end_ns, str(params))
    assert counters["timing_violations"] == 0 and counters["access_ns"] == pytest.approx(2.6)
    table = model.model_table(program, q, VDD, program.end_ns - st.PERIOD_NS + 1.0)
    assert max(value for _, value in read.access_times(table, program, VDD)) == pytest.approx(2.6, abs=0.005)


@needs_icarus
def test_unknown_parameter_fails(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("clock_latch 0.5\n")
    program = read_program()
    with pytest.raises(model.BenchError):
        model.run_model(str(tmp_path), "read", program, program.end_ns, str(params))
