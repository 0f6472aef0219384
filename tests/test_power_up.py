import numpy as np
import pytest

import measure
import stimulus as st
from gen_decks import POWER_UP_RAMP_NS, power_up_program
from power_up import figures, standby
from waveforms import grid, levels

VDD = 1.8
ACCESS_NS = 2.0


def power_up_table(ramp="fast", idle_at=30.0, hold_from=10.0, vdd=VDD, wrong_read=None):
    """The power-up program with HOLD falling and IDLE rising at idle_at, and every access after it taken."""
    program, first_write, windows = power_up_program(ramp)
    time = grid(program.end_ns, 0.02)
    supply = np.clip(time / POWER_UP_RAMP_NS[ramp], 0.0, 1.0) * vdd
    table = {"time": time, "v(vdd_macro)": supply,
             "v(clk)": levels(time, 0, st.clock_changes(program), vdd),
             "v(xm.hold)": levels(time, 0, [(hold_from, 1), (idle_at, 0)], vdd)}
    idle, wlen, q = [(idle_at, 1)], [], {bit: [] for bit in range(st.BITS)}
    words = {}
    for index, cycle in enumerate(program.cycles):
        edge = program.edge(index)
        if not cycle.ce or edge < idle_at:
            continue
        idle += [(edge + 0.3, 0), (edge + 3.0, 1)]
        wlen += [(edge + 0.5, 1), (edge + 1.0, 0)]
        if cycle.we:
            words[cycle.address] = cycle.data
            continue
        word = words.get(cycle.address, 0) ^ (1 if index == wrong_read else 0)
        for bit in range(st.BITS):
            q[bit].append((edge + ACCESS_NS, (word >> bit) & 1))
    table["v(xm.idle)"] = levels(time, 0, idle, vdd)
    table["v(xm.wlen)"] = levels(time, 0, wlen, vdd)
    for row in range(st.ROWS):
        table[f"v(xm.wl{row})"] = levels(time, 0, [], vdd)
    for bit in range(st.BITS):
        table[f"v(q{bit})"] = levels(time, 0, q[bit], vdd)
    return program, first_write, windows, table


def reads(program, first_write):
    return [index for index in range(first_write, len(program.cycles))
            if program.cycles[index].ce and not program.cycles[index].we]


def test_the_program_switches_every_q_and_needs_three_reads():
    for ramp in ("fast", "slow"):
        program, first_write, _ = power_up_program(ramp)
        words, previous = {}, None
        for index in range(first_write, len(program.cycles)):
            cycle = program.cycles[index]
            if cycle.ce and cycle.we:
                words[cycle.address] = cycle.data
            elif cycle.ce:
                if previous is not None:
                    assert words[cycle.address] ^ previous == 0b1111
                previous = words[cycle.address]
        assert len(reads(program, first_write)) == 3


def test_the_fast_ramp_requests_a_write_during_the_ramp_only():
    program, first_write, _ = power_up_program("fast")
    requests = [program.edge(index) for index in range(first_write) if program.cycles[index].ce]
    assert requests and max(requests) < POWER_UP_RAMP_NS["fast"]
    assert st.initial_levels(program) == (1, 1)


def test_idle_counts_from_vdd_at_1_62_v():
    program, first_write, _, table = power_up_table(idle_at=30.0)
    values, _ = figures(table, program, first_write, VDD)
    # 1.62 V of a 1.8 V ramp over 20 ns is 18 ns
    assert values["idle_ns"] == pytest.approx(30.0 - 18.0, abs=0.05)
    assert values["early_pulses"] == 0
    assert values["q_bits_right"] == 12


def test_idle_before_the_supply_is_up_counts_as_none():
    program, first_write, _, table = power_up_table("slow", idle_at=700.0, hold_from=300.0)
    values, _ = figures(table, program, first_write, VDD)
    assert values["idle_ns"] == 0.0
    assert values["q_bits_right"] == 12


def test_at_1_62_v_the_level_sits_just_under_vdd():
    program, first_write, _, table = power_up_table("slow", idle_at=1100.0, hold_from=300.0, vdd=1.62)
    values, log = figures(table, program, first_write, 1.62)
    assert "1.61 V" in log[0]
    assert values["idle_ns"] == pytest.approx(1100.0 - 1000.0 * 1.61 / 1.62, abs=0.05)


def test_a_wrong_bit_is_counted():
    program, first_write, _, table = power_up_table()
    values, _ = figures(table, program, first_write, VDD)
    assert values["q_bits_right"] == 12
    program, first_write, _, table = power_up_table(wrong_read=reads(program, first_write)[1])
    values, _ = figures(table, program, first_write, VDD)
    assert values["q_bits_right"] == 11


def test_a_wordline_before_the_first_access_is_counted_and_one_after_is_not():
    program, first_write, _, table = power_up_table()
    time = table["time"]
    table["v(xm.wl7)"] = levels(time, 0, [(40.0, 1), (40.5, 0)], VDD)
    values, log = figures(table, program, first_write, VDD)
    assert values["early_pulses"] == 1 and "xm.wl7 raised before the first access" in log
    table["v(xm.wl7)"] = levels(time, 0, [(program.edge(first_write) + 0.5, 1), (60.0, 0)], VDD)
    values, _ = figures(table, program, first_write, VDD)
    assert values["early_pulses"] == 0


def test_wlen_during_the_ramp_is_counted():
    program, first_write, _, table = power_up_table()
    time = table["time"]
    table["v(xm.wlen)"] = np.where((time > 12.0) & (time < 13.0), 0.9, table["v(xm.wlen)"])
    values, _ = figures(table, program, first_write, VDD)
    assert values["early_pulses"] == 1


def test_wlen_under_half_the_ramping_supply_is_not_counted_but_a_wordline_there_is():
    program, first_write, _, table = power_up_table()
    time = table["time"]
    near = (time > 16.5) & (time < 17.5)
    table["v(xm.wlen)"] = np.where(near, 0.42, table["v(xm.wlen)"])
    values, _ = figures(table, program, first_write, VDD)
    assert values["early_pulses"] == 0
    table["v(xm.wl3)"] = np.where(near, 0.42, table["v(xm.wl3)"])
    values, log = figures(table, program, first_write, VDD)
    assert values["early_pulses"] == 1 and "xm.wl3 raised before the first access" in log


def test_wlen_near_zero_supply_is_not_counted_under_the_floor():
    program, first_write, _, table = power_up_table()
    time = table["time"]
    table["v(xm.wlen)"] = np.where((time > 0.1) & (time < 2.0), 0.3, table["v(xm.wlen)"])
    values, _ = figures(table, program, first_write, VDD)
    assert values["early_pulses"] == 0
    table["v(xm.wlen)"] = np.where((time > 0.1) & (time < 2.0), 0.4, table["v(xm.wlen)"])
    values, _ = figures(table, program, first_write, VDD)
    assert values["early_pulses"] == 1


def test_a_periphery_not_idle_by_the_first_write_fails():
    program, first_write, _ = power_up_program("fast")
    program, first_write, _, table = power_up_table(idle_at=program.edge(first_write) + 1.0)
    with pytest.raises(measure.MeasureError, match="first write"):
        figures(table, program, first_write, VDD)


def test_a_periphery_never_idle_fails():
    program, first_write, _, table = power_up_table()
    table["v(xm.idle)"] = 0.0 * table["time"]
    with pytest.raises(measure.MeasureError, match="not idle"):
        figures(table, program, first_write, VDD)


def test_hold_rising_again_fails():
    program, first_write, _, table = power_up_table()
    table["v(xm.hold)"] = levels(table["time"], 0, [(10.0, 1), (30.0, 0), (70.0, 1)], VDD)
    with pytest.raises(measure.MeasureError, match="HOLD rises again"):
        figures(table, program, first_write, VDD)


def test_a_supply_that_never_comes_up_fails():
    program, first_write, _, table = power_up_table()
    table["v(vdd_macro)"] = 0.8 * table["v(vdd_macro)"]
    with pytest.raises(measure.MeasureError, match="never reaches"):
        figures(table, program, first_write, VDD)


def test_a_missing_vector_fails():
    program, first_write, _, table = power_up_table()
    del table["v(xm.wl12)"]
    with pytest.raises(measure.MeasureError, match="missing"):
        figures(table, program, first_write, VDD)


CURRENTS_UA = {"standby_settling": 0.45, "standby_stopped": 0.4, "standby_running": 25.0}


def standby_samples(windows, currents_ua):
    return {name: -currents_ua[name] * 1e-6 * (end - start) * 1e-9 for name, (start, end) in windows.items()}


def test_standby_currents_come_back_in_microamps():
    _, _, windows = power_up_program("slow")
    end = max(stop for _, stop in windows.values())
    samples = standby_samples(windows, CURRENTS_UA)
    currents = standby(samples, windows, end)
    assert currents["standby_stopped"] == pytest.approx(0.4, rel=1e-6)
    assert currents["standby_running"] == pytest.approx(25.0, rel=1e-6)


def test_standby_windows_follow_the_reads_and_are_whole_periods():
    program, first_write, windows = power_up_program("slow")
    last_read = program.edge(reads(program, first_write)[-1] + 1)
    assert windows["standby_stopped"][0] > last_read
    assert windows["standby_stopped"][1] < windows["standby_running"][0]
    for start, end in windows.values():
        assert (end - start) / st.PERIOD_NS == pytest.approx(round((end - start) / st.PERIOD_NS))


def test_a_missing_or_short_standby_fails():
    _, _, windows = power_up_program("slow")
    end = max(stop for _, stop in windows.values())
    samples = standby_samples(windows, CURRENTS_UA)
    with pytest.raises(measure.MeasureError, match="ends"):
        standby(samples, windows, end - 50.0)
    del samples["standby_running"]
    with pytest.raises(measure.MeasureError, match="missing"):
        standby(samples, windows, end)
