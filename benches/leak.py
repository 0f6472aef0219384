#!/usr/bin/env python3
"""Standby and retention leakage: mean VDD pin current awake and asleep, with the clock stopped and running."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from gen_decks import leak_program  # noqa: E402

END_TOLERANCE_NS = 1.0


def leakage(samples, windows):
    """Mean macro and input driver currents in uA over each window, from the charges that the deck measured."""
    if "end_s" not in samples:
        raise measure.MeasureError("the run's end time is missing")
    stop = max(end for _, end in windows.values())
    if abs(samples["end_s"] * 1e9 - stop) > END_TOLERANCE_NS:
        raise measure.MeasureError(f"the run ends at {samples['end_s'] * 1e9:.1f} ns, not at {stop:.1f} ns")
    currents = {}
    for name, (start, end) in windows.items():
        for source in ("vsupply", "vdrive"):
            key = f"{name}_{source}"
            if key not in samples:
                raise measure.MeasureError(f"charge {key} is missing")
            currents[key] = -samples[key] / ((end - start) * 1e-9) * 1e6
    return currents


def main():
    samples = measure.load_samples(os.path.join(measure.run_folder(), "run.log"))
    _, windows = leak_program()
    currents = leakage(samples, windows)
    measure.report("stopped_ua", currents["stopped_vsupply"])
    measure.report("running_ua", currents["running_vsupply"])
    measure.report("drivers_ua", currents["stopped_vdrive"])
    print(f"standby with the clock stopped: {currents['standby_settling_vsupply']:.4g} uA over the window before")
    measure.report("standby_stopped_ua", currents["standby_stopped_vsupply"])
    measure.report("standby_running_ua", currents["standby_running_vsupply"])
    measure.report("retention_ua", max(currents["stopped_vsupply"], currents["running_vsupply"]))


if __name__ == "__main__":
    measure.run(main, "leak")
