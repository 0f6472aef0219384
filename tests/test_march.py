import pytest

import measure
import stimulus as st
from gen_decks import march_program
from march import checks, expected

VDD = 1.8


def perfect_samples():
    program = march_program()
    words, states = expected(program)
    samples = {}
    for index, word in words.items():
        for bit in range(st.BITS):
            samples[f"q_{index}_{bit}"] = VDD * ((word >> bit) & 1)
    for tag, cells in states.items():
        for (row, column), value in cells.items():
            samples[f"cell_{tag}_{row}_{column}_q"] = VDD * value
            samples[f"cell_{tag}_{row}_{column}_qb"] = VDD * (1 - value)
    return program, samples


def test_a_perfect_run_passes_every_check():
    program, samples = perfect_samples()
    passed, misses = checks(samples, program, VDD)
    assert (passed, misses) == (1152, [])


def test_the_inverse_pass_is_checked_apart_from_the_first():
    program, samples = perfect_samples()
    words, states = expected(program)
    assert states["pass1"][(0, 0)] != states["pass2"][(0, 0)]
    assert words[18] ^ words[50] == 0b1111


def test_a_wrong_bit_and_a_half_level_node_are_misses():
    program, samples = perfect_samples()
    samples["q_18_0"] = VDD - samples["q_18_0"]
    samples["cell_pass2_3_5_qb"] = VDD / 2
    passed, misses = checks(samples, program, VDD)
    assert passed == 1150
    assert misses == ["q_18_0", "cell_pass2_3_5_qb"]


def test_a_missing_sample_fails():
    program, samples = perfect_samples()
    del samples["cell_pass1_15_15_q"]
    with pytest.raises(measure.MeasureError):
        checks(samples, program, VDD)
