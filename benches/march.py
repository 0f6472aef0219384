#!/usr/bin/env python3
"""Counts the march testbench's correct output bits and cell nodes."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import stimulus as st  # noqa: E402
from gen_decks import MARCH_CELL_CHECKS, march_program  # noqa: E402


def expected(program):
    """Words each read returns, and the cells at the end of each pass."""
    words, states = st.replay(program)
    return words, {tag: states[index] for tag, index in MARCH_CELL_CHECKS.items()}


def checks(samples, program, vdd):
    """Correct checks and the list of misses."""
    words, states = expected(program)
    passed, misses = 0, []
    for index, word in words.items():
        for bit in range(st.BITS):
            name = f"q_{index}_{bit}"
            if name not in samples:
                raise measure.MeasureError(f"sample {name} is missing")
            if measure.logic(samples[name], vdd) == (word >> bit) & 1:
                passed += 1
            else:
                misses.append(name)
    for tag, cells in states.items():
        for (row, column), value in cells.items():
            for side, target in (("q", value), ("qb", 1 - value)):
                name = f"cell_{tag}_{row}_{column}_{side}"
                if name not in samples:
                    raise measure.MeasureError(f"sample {name} is missing")
                if measure.logic(samples[name], vdd) == target:
                    passed += 1
                else:
                    misses.append(name)
    return passed, misses


def main():
    folder = measure.run_folder()
    samples = measure.load_samples(os.path.join(folder, "run.log"))
    passed, misses = checks(samples, march_program(), measure.supply())
    for name in misses[:20]:
        print(f"miss {name}")
    measure.report("checks_passed", passed, 6)


if __name__ == "__main__":
    measure.run(main, "march")
