#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# CASE SUITES
# name, word count, case file, model parameter file
SUITES = [
    ("words64", 64, "tests/cases/bist_64.txt", None),
    ("words16", 16, "tests/cases/bist_16.txt", None),
    ("slow_wake", 64, "tests/cases/bist_slow_wake.txt", "tests/cases/bist_slow_wake_params.txt"),
]

BIST_SOURCES = ["tb/bist_tb.sv", "tb/fault_shim.sv", "rtl/volrin_bist.sv"]
RESET_SOURCES = ["tb/reset_tb.sv", "rtl/volrin_bist.sv"]


class BenchError(Exception):
    pass


# PARSING
def figure(text, name):
    values = []
    for line in text.splitlines():
        match = re.match(rf"\s*{re.escape(name)}\s*=\s*(.*?)\s*$", line)
        if match:
            if not re.fullmatch(r"\d+", match.group(1)):
                raise BenchError(f"garbled {name}: {line!r}")
            values.append(int(match.group(1)))
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(values)}")
    return values[0]


def count_cases(text):
    return sum(1 for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#"))


def case_results(text):
    return [line for line in text.splitlines() if line.startswith("case ")]


def suite_failures(output, words, expected_cases):
    """Failures of one testbench run, after checking that it ran every case."""
    if figure(output, "words") != words:
        raise BenchError(f"testbench ran with {figure(output, 'words')} words, not {words}")
    cases = figure(output, "cases")
    failures = figure(output, "failures")
    results = case_results(output)
    if cases != expected_cases or len(results) != expected_cases:
        raise BenchError(f"{expected_cases} cases in the file, {cases} counted and {len(results)} reported")
    misses = sum(1 for line in results if re.search(r": MISS\b", line))
    oks = sum(1 for line in results if re.search(r": ok$", line))
    if misses != failures or misses + oks != cases:
        raise BenchError(f"{failures} failures printed but {misses} misses and {oks} passes listed")
    return failures


def unknown_outputs(output):
    if figure(output, "checks") <= 0:
        raise BenchError("the reset testbench made no checks")
    return figure(output, "unknown_outputs")


# RUNS
def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def bist_bench(folder, model):
    total = 0
    for name, words, case_file, parameters in SUITES:
        with open(os.path.join(ROOT, case_file)) as handle:
            expected_cases = count_cases(handle.read())
        image = os.path.join(folder, f"bist_tb_{words}.vvp")
        run(["iverilog", "-g2012", "-Wall", f"-Pbist_tb.WORDS={words}", "-o", image]
            + BIST_SOURCES + [model], os.path.join(folder, f"compile_{name}.log"))
        command = ["vvp", "-n", image, f"+cases={case_file}"]
        if parameters:
            command.append(f"+volrin_params={parameters}")
        output = run(command, os.path.join(folder, f"bist_{name}.log"))
        failures = suite_failures(output, words, expected_cases)
        for line in case_results(output):
            print(f"{name} {line}")
        total += failures
    return total


def reset_bench(folder):
    image = os.path.join(folder, "reset_tb.vvp")
    run(["iverilog", "-g2012", "-Wall", "-o", image] + RESET_SOURCES, os.path.join(folder, "compile_reset.log"))
    return unknown_outputs(run(["vvp", "-n", image], os.path.join(folder, "reset.log")))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", default="model/volrin_model.sv")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "bist", "local")))
    args = parser.parse_args()
    folder = os.path.abspath(args.out)
    os.makedirs(folder, exist_ok=True)

    status = 0
    try:
        print(f"failures = {bist_bench(folder, args.model)}")
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"bist testbench: {error}", file=sys.stderr)
        status = 1
    try:
        print(f"unknown_outputs = {reset_bench(folder)}")
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset testbench: {error}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
