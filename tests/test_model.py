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
    late = model.control_stages(control_table(slow_read=4), VDD)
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


# SLEEP TAKEN AT A RISING EDGE

def run_events(folder, lines, params="standby_ua 1000\nsleep_ua 0\n"):
    """Runs the model on raw event lines; returns its Q changes and counters."""
    events = os.path.join(folder, "raw_events.txt")
    trace = os.path.join(folder, "raw_trace.txt")
    params_file = os.path.join(folder, "raw_params.txt")
    with open(events, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    with open(params_file, "w") as stream:
        stream.write(params)
    binary = os.path.join(folder, "raw.vvp")
    model.run(["iverilog", "-g2012", "-o", binary, model.MODEL, model.MODEL_TB], folder, "iverilog_raw")
    model.run(["vvp", "-n", binary, f"+volrin_params={params_file}", f"+events={events}", f"+trace={trace}"],
              folder, "vvp_raw")
    return model.parse_trace(trace)


def read_with_sleep(sleep_ps, clock_edges=(10000, 20000, 30000, 40000)):
    """A read of word 5 (stored 1010) at 10 ns, SLEEP rising at sleep_ps, the clock running to 45 ns."""
    lines = ["mem 5 10", "at 0 A0 1", "at 0 A2 1", "at 0 CE 1"]
    changes = [(at, "CLK", 1) for at in clock_edges] + [(at + 5000, "CLK", 0) for at in clock_edges]
    changes.append((sleep_ps, "SLEEP", 1))
    changes.append((12000, "CE", 0))
    lines += [f"at {at} {pin} {level}" for at, pin, level in sorted(changes)]
    lines.append("end 60000")
    return lines


@needs_icarus
@pytest.mark.parametrize("offset_ps", [-1500, -180, -50, 0, 50, 100, 300])
def test_a_read_near_a_rising_sleep_runs_whole(tmp_path, offset_ps):
    q, energy, counters = run_events(str(tmp_path), read_with_sleep(10000 + offset_ps))
    assert counters["timing_violations"] == 0
    # Q is unknown only between SAE and the access time, and the read ran
    # whether its edge sampled SLEEP high or low
    assert not any("x" in bits for time_ns, bits in q if not 10.5 < time_ns < 12.4)
    assert q[-1][1] != "xxxx"
    assert any(bits == "1010" and 10.0 < time_ns < 13.0 for time_ns, bits in q)
    assert counters["reads"] == 1


@needs_icarus
def test_sleep_is_taken_at_the_falling_edge_while_the_clock_runs(tmp_path):
    # Standby draws 1 mA (1.8 pJ a ns) and sleep nothing, so the energy shows
    # the mode. SLEEP rises at 13 ns, after the read at 10 ns has ended, and
    # is taken at the falling edge at 15 ns, so HOLD rises sleep_entry_ns later
    # and the edge at 20 ns costs nothing.
    params = "standby_ua 1000\nsleep_ua 0\nread_pj 6\nidle_cycle_pj 0.5\nsleep_entry_ns 0.7\n"
    _, energy, _ = run_events(str(tmp_path), read_with_sleep(13000), params)
    samples = dict(energy)
    assert samples[15.0] == pytest.approx(15.0 * 1.8 + 6.0, rel=1e-3)
    assert samples[25.0] - samples[15.0] == pytest.approx(0.7 * 1.8, rel=1e-3)
    assert samples[45.0] - samples[25.0] == pytest.approx(0.0, abs=1e-6)


@needs_icarus
def test_sleep_with_a_stopped_clock_is_taken_after_the_low_time(tmp_path):
    lines = ["at 10000 CLK 1", "at 15000 CLK 0", "at 20000 SLEEP 1", "end 60000"]
    _, energy, _ = run_events(str(tmp_path), lines, "standby_ua 1000\nsleep_ua 0\nidle_cycle_pj 0\nclock_low_ns 8\nsleep_entry_ns 1\n")
    final = energy[-1][1]
    # awake to 20 + 8 + 1 ns at 1.8 pJ a ns, then asleep
    assert final == pytest.approx(29.0 * 1.8, rel=1e-3)


@needs_icarus
def test_a_sleep_window_parameter_is_no_longer_known(tmp_path):
    with pytest.raises(model.BenchError):
        run_events(str(tmp_path), ["end 1000"], "sleep_setup_ns 1.5\n")


# STANDBY RUNS

def steady_table(stop_ns, currents, drift_ua_per_ns=0.0):
    time = np.arange(0.0, stop_ns + 0.25, 0.5)
    table = {"time": time}
    for name, ua in currents.items():
        table[name] = -(ua + drift_ua_per_ns * time) * 1e-6
    return table


def test_settled_current_is_read_in_ua():
    table = steady_table(200.0, {"i(a)": 3.0, "i(b)": 0.5})
    assert model.settled_ua(table, ("i(a)", "i(b)"), 200.0, "test") == pytest.approx(3.5, rel=1e-3)


def test_a_current_still_moving_fails():
    table = steady_table(200.0, {"i(a)": 1.0}, drift_ua_per_ns=0.01)
    with pytest.raises(measure.MeasureError):
        model.settled_ua(table, ("i(a)",), 200.0, "test")


def test_a_missing_branch_fails():
    with pytest.raises(measure.MeasureError):
        model.settled_ua(steady_table(200.0, {"i(a)": 1.0}), ("i(b)",), 200.0, "test")


def standby_tables(hold_switch=0.0):
    control = steady_table(model.CONTROL_SLEEP_STOP_NS, {name: 0.25 for name in model.CONTROL_BRANCHES})
    control["v(hold)"] = np.where(control["time"] > model.STANDBY_NS, VDD, 0.0)
    control["v(idle)"] = np.full(control["time"].shape, VDD)
    slices = steady_table(model.SLICE_SLEEP_STOP_NS, {"i(vvddp)": 1.0, "i(vvdd)": 0.1})
    asleep = slices["time"] > model.STANDBY_NS + 1.0
    slices["i(vvddp)"] = np.where(asleep, 0.0, slices["i(vvddp)"])
    slices["i(vvdd)"] = np.where(asleep, -0.02e-6, slices["i(vvdd)"])
    slices["v(hold)"] = np.where(slices["time"] > model.STANDBY_NS, VDD, 0.0)
    switch = steady_table(model.STANDBY_NS, {"i(vsup)": 0.05})
    switch["v(hold)"] = np.full(switch["time"].shape, hold_switch)
    switch["v(vddp)"] = np.full(switch["time"].shape, VDD)
    return control, slices, switch


def test_standby_is_summed_over_the_macro():
    standby = model.standby_figures(*standby_tables(), VDD)
    assert standby["control_ua"] == pytest.approx(0.75, rel=1e-3)
    assert standby["slice_ua"] == pytest.approx(1.1, rel=1e-3)
    assert standby["slice_sleep_ua"] == pytest.approx(0.02, rel=1e-3)
    assert standby["array_sleep_ua"] == pytest.approx(0.25, rel=1e-3)
    assert model.standby_ua(standby) == pytest.approx(0.75 + 4 * 1.1 + 0.05, rel=1e-3)


def test_a_standby_run_left_in_sleep_fails():
    with pytest.raises(measure.MeasureError):
        model.standby_figures(*standby_tables(hold_switch=VDD), VDD)


def test_standby_decks_set_every_stimulus_source():
    control = "\n".join(model.control_standby_deck())
    assert "pwl(0.0000n" not in control and "Vclk clk_s 0 0" in control and ".option method=gear" in control
    slices = "\n".join(model.slice_standby_deck())
    assert "vsae sae_in 0 0" in slices and "{0e-9+ton" not in slices and slices.count(" vcells 0 bitcell") == 64
    assert "v(xdut.sb)" not in slices
    switch = "\n".join(model.switch_standby_deck())
    assert "Xdut sleep clk idle hold vddp vdd_pin 0 power_switch" in switch


def test_set_sources_fails_on_a_changed_deck():
    lines = ["Vclk clk 0 pwl(0 0 1n 1)", "Vce ce 0 pwl(0 0 1n 1)"]
    assert model.set_sources(lines, {"vclk": "0", "vce": "0"}) == ["Vclk clk 0 0", "Vce ce 0 0"]
    with pytest.raises(model.BenchError):
        model.set_sources(lines, {"vclk": "0"})
    with pytest.raises(model.BenchError):
        model.set_sources(lines, {"vclk": "0", "vce": "0", "vwe": "0"})
    with pytest.raises(model.BenchError):
        model.set_sources(["Vclk clk 0 pwl(0 0", "+ 1n 1)"], {"vclk": "0"})


# OPTIONS

def test_comparisons_are_asked_for_by_flag_or_environment():
    assert not model.comparing([], {})
    assert model.comparing(["--compare"], {})
    assert model.comparing([], {"VOLRIN_MODEL_COMPARE": "1"})
    assert not model.comparing([], {"VOLRIN_MODEL_COMPARE": "0"})
    with pytest.raises(model.BenchError):
        model.comparing([], {"VOLRIN_MODEL_COMPARE": "yes"})
    with pytest.raises(model.BenchError):
        model.comparing(["--energy"], {})


def test_a_missing_switch_figure_stops_the_bench(tmp_path):
    log = tmp_path / "power_switch.log"
    log.write_text("wake_delay_ns = 5.6\nlowtime_ns = 7.8\nsleep_ua = 0.01\nsleep_running_ua = 0.01\n")
    with pytest.raises(measure.MeasureError, match="entry_after_idle_ns"):
        model.printed_figures(str(log), ("wake_delay_ns", "lowtime_ns", "entry_after_idle_ns", "sleep_ua",
                                         "sleep_running_ua"))
