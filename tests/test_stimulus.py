import re

import pytest

import gen_decks
import stimulus as st
from gen_decks import read_program

READ_PINS = {name: 1 for name in st.IDLE_PINS}


# SWITCHING

def test_an_inverter_chain_follows_its_input():
    devices = [("p", "a", "in", "vdd"), ("n", "a", "in", "0"), ("p", "b", "a", "vdd"), ("n", "b", "a", "0")]
    levels = st.switch_levels(devices, {"vdd": 1, "0": 0, "in": 1}, {})
    assert (levels["a"], levels["b"]) == (0, 1)


def test_a_stack_node_takes_the_level_of_its_conducting_side():
    devices = [("n", "out", "x", "mid"), ("n", "mid", "y", "0"), ("p", "out", "x", "vdd"), ("p", "out", "y", "vdd")]
    levels = st.switch_levels(devices, {"vdd": 1, "0": 0, "x": 0, "y": 1}, {})
    assert (levels["out"], levels["mid"]) == (1, 0)


def test_a_node_driven_both_ways_or_through_a_threshold_drop_is_left_out():
    fight = [("p", "a", "0", "vdd"), ("n", "a", "vdd", "0")]
    drop = [("n", "b", "vdd", "vdd"), ("p", "c", "0", "0")]
    levels = st.switch_levels(fight + drop, {"vdd": 1, "0": 0}, {})
    assert not {"a", "b", "c"} & set(levels)


def test_a_latch_keeps_its_given_level_and_a_driven_node_overrides_it():
    loop = [("p", "q", "qb", "vdd"), ("n", "q", "qb", "0"), ("p", "qb", "q", "vdd"), ("n", "qb", "q", "0")]
    assert st.switch_levels(loop, {"vdd": 1, "0": 0}, {"q": 1})["qb"] == 0
    driven = [("n", "a", "vdd", "0")]
    assert st.switch_levels(driven, {"vdd": 1, "0": 0}, {"a": 1})["a"] == 0


# IDLE MACRO

def test_every_latch_level_names_a_node_of_the_netlists():
    nodes = {node for device in st.macro_devices() for node in (device[1], device[2], device[3]) if node}
    assert set(st.latch_levels(READ_PINS)) <= nodes


def test_the_idle_macro_has_no_access_in_flight():
    levels = st.idle_levels(READ_PINS)
    assert levels["xm.xcontrol.act"] == 0 and levels["xm.idle"] == 1 and levels["xm.hold"] == 0
    for line in ("preb", "wlen", "sae", "lat", "wen", "cs0", "cs1", "cs2", "cs3"):
        assert levels[f"xm.{line}"] == 0, line
    assert all(levels[f"xm.wl{row}"] == 0 for row in range(st.ROWS))
    assert all(levels[f"q{bit}"] == 0 for bit in range(st.BITS))


@pytest.mark.parametrize("address, data", [(0, 0), (0b101101, 0b0110), (0b111111, 0b1111)])
def test_the_row_address_and_write_data_follow_the_pins(address, data):
    pins = dict(st.IDLE_PINS, CE=1, WE=1)
    pins.update({f"A{bit}": (address >> bit) & 1 for bit in range(6)})
    pins.update({f"D{bit}": (data >> bit) & 1 for bit in range(st.BITS)})
    levels = st.idle_levels(pins)
    for bit in range(4):
        assert (levels[f"xm.ra{bit}"], levels[f"xm.rab{bit}"]) == ((address >> bit + 2) & 1, 1 - ((address >> bit + 2) & 1))
    assert [levels[f"xm.dr{bit}"] for bit in range(st.BITS)] == [(data >> bit) & 1 for bit in range(st.BITS)]


def test_vddp_its_branches_and_the_array_are_left_out():
    levels = st.idle_levels(READ_PINS)
    assert not {f"xm.{net}".lower() for net in st.SUPPLIES} & set(levels)
    assert not any(node.startswith("xm.xarray.") for node in levels)


def test_decks_give_the_pins_levels_at_time_0():
    program = read_program()
    assert st.pin_levels(program) == READ_PINS
    assert st.initial_levels(program) == (1, 1)


def test_every_nodeset_with_vdd_names_a_node_of_both_slice_views():
    nodes = {node for device in st.macro_devices() for node in (device[1], device[2], device[3]) if node}
    for name, build in gen_decks.DECKS.items():
        for node in re.findall(r"^\.nodeset v\(([^)]+)\)=\{vdd\}", build(), re.M):
            assert node in nodes and not st.in_slice_block(node), (name, node)
