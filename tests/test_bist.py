import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "tb"))

import run_bist as rb


def bench_output(results, words=64, failures=None):
    lines = [f"case {name}: fault none scenario plain done 1 fail 0 fail_addr 0 operations 640 expected 1 0 0: {verdict}"
             for name, verdict in results]
    if failures is None:
        failures = sum(verdict.startswith("MISS") for _, verdict in results)
    lines += [f"words = {words}", f"cases = {len(results)}", f"failures = {failures}",
              "tb/bist_tb.sv:185: $finish called at 207595000 (1ps)"]
    return "\n".join(lines) + "\n"


# FIGURES
def test_a_figure_is_read_from_its_line():
    assert rb.figure("cases = 29\nfailures = 3\n", "failures") == 3
    assert rb.figure("failures = 12", "failures") == 12


@pytest.mark.parametrize("text", ["", "cases = 3\n", "failures = \n", "failures = x\n", "failures = -1\n",
                                  "failures = 2.5\n", "failures = 1\nfailures = 0\n"])
def test_a_missing_garbled_or_repeated_figure_fails(text):
    with pytest.raises(rb.BenchError):
        rb.figure(text, "failures")


# CASE FILES
def test_comments_and_blank_lines_are_not_cases():
    text = "# columns\n\n# reason\ngood none plain 0 0 0 0 0 1 0 0\n  # indented\nsa0 sa0 plain 0 5 0 0 0 1 1 5\n"
    assert rb.count_cases(text) == 2


@pytest.mark.parametrize("name, words, case_file, parameters", rb.SUITES)
def test_every_committed_case_line_is_complete(name, words, case_file, parameters):
    with open(os.path.join(ROOT, case_file)) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    assert lines
    for fields in lines:
        assert len(fields) == 11, fields
        init, victim, victim_bit, aggressor, aggressor_bit, done, fail, address = map(int, fields[3:])
        assert 0 <= init <= 15 and victim < words and aggressor < words and address < words
        assert victim_bit < 4 and aggressor_bit < 4 and done in (0, 1) and fail in (0, 1)
    if parameters:
        assert os.path.exists(os.path.join(ROOT, parameters))


# ONE TESTBENCH RUN
def test_misses_are_counted():
    output = bench_output([("good", "ok"), ("sa0", "MISS"), ("alias", "MISS, sequence")])
    assert rb.suite_failures(output, 64, 3) == 2
    assert rb.suite_failures(bench_output([("good", "ok")]), 64, 1) == 0


def test_a_run_that_stopped_early_fails():
    output = bench_output([("good", "ok"), ("sa0", "ok")])
    with pytest.raises(rb.BenchError):
        rb.suite_failures(output, 64, 3)


def test_a_failure_count_that_disagrees_with_the_cases_fails():
    output = bench_output([("good", "ok"), ("sa0", "MISS")], failures=0)
    with pytest.raises(rb.BenchError):
        rb.suite_failures(output, 64, 2)


def test_a_run_with_the_wrong_word_count_fails():
    with pytest.raises(rb.BenchError):
        rb.suite_failures(bench_output([("good", "ok")], words=16), 64, 1)


def test_an_unreadable_case_verdict_fails():
    output = bench_output([("good", "ok"), ("sa0", "maybe")], failures=0)
    with pytest.raises(rb.BenchError):
        rb.suite_failures(output, 64, 2)


# RESET TESTBENCH
def test_unknown_outputs_are_read():
    assert rb.unknown_outputs("checks = 118\nunknown_outputs = 7\n") == 7


@pytest.mark.parametrize("text", ["checks = 118\n", "checks = 0\nunknown_outputs = 0\n", "unknown_outputs = 0\n"])
def test_a_reset_run_without_checks_or_figure_fails(text):
    with pytest.raises(rb.BenchError):
        rb.unknown_outputs(text)


# WHOLE COMMAND
def test_a_missing_model_prints_no_failures_and_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "run_bist.py"),
                             "--model", str(tmp_path / "absent.sv"), "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
