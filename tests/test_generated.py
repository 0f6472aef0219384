import os
import subprocess
import sys

import gen_decks

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def test_committed_decks_equal_their_generator(tmp_path):
    gen_decks.main(str(tmp_path))
    for name in gen_decks.DECKS:
        with open(os.path.join(ROOT, "benches", name)) as committed:
            assert committed.read() == (tmp_path / name).read_text(), name


def test_committed_array_equals_its_generator(tmp_path):
    target = tmp_path / "array.spice"
    subprocess.run([sys.executable, os.path.join(ROOT, "spice", "gen_array.py"), str(target)], check=True)
    with open(os.path.join(ROOT, "spice", "array.spice")) as committed:
        assert committed.read() == target.read_text()
