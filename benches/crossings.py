#!/usr/bin/env python3
"""Runs the short block testbenches at the crossings of the corner ranges, outside CI.

Each run goes to its own folder under build/crossings/, and a table of what
every run printed goes to build/crossings/results.rst.
"""
import argparse
import concurrent.futures
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join("build", "crossings")
BLOCKS = "benches/blocks/blocks.toml"
MACRO = "signoff/volrin.toml"

# corner of the locked set, and the value moved to the other end of its range
CROSSINGS = [
    ("tt_cold", "tt", "temp=-40"),
    ("tt_hot", "tt", "temp=105"),
    ("ff_hot_low", "ff_hot", "vdd=1.62"),
    ("ss_cold_high", "ss_cold", "vdd=1.98"),
    ("fs_hot", "fs_cold", "temp=105"),
    ("sf_cold", "sf_hot", "temp=-40"),
]
BENCHES = [
    ("slice", BLOCKS, []),
    ("write_trip", BLOCKS, ["--schematic"]),
    ("power_switch", BLOCKS, []),
    ("snm", MACRO, ["--samples", "0"]),
    ("conveyor", MACRO, ["--samples", "0"]),
]
WRITE_TRIP_SAMPLES = 30


def jobs():
    for bench, config, flags in BENCHES:
        for name, corner, at in CROSSINGS:
            yield f"{bench}_{name}", config, bench, ["--corner", corner, "--at", at] + flags
    yield ("write_trip_fs_cold_samples", BLOCKS, "write_trip",
           ["--corner", "fs_cold", "--schematic", "--samples", str(WRITE_TRIP_SAMPLES)])


def run(job):
    name, config, bench, flags = job
    folder = os.path.join(OUT, name)
    command = ["signoff", "sim", config, bench, "-j", "1", "--out", folder] + flags
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    lines = [line.strip() for line in result.stdout.splitlines() if line.strip()]
    if result.returncode:
        lines += [line.strip() for line in result.stderr.splitlines() if line.strip()][-3:]
    return name, " ".join(command[2:]), result.returncode, lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args()
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    rows = []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for name, command, status, lines in pool.map(run, jobs()):
            print(f"{name}: exit {status}", flush=True)
            rows.append((name, command, status, lines))
    with open(os.path.join(ROOT, OUT, "results.rst"), "w") as stream:
        for name, command, status, lines in rows:
            stream.write(f"{name}\n    signoff sim {command}\n    exit status {status}\n")
            for line in lines:
                stream.write(f"    {line}\n")
            stream.write("\n")
    return 1 if any(status for _, _, status, _ in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
