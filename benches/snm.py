#!/usr/bin/env python3
"""Read static noise margin: the largest square in each lobe of the butterfly curve."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def rotated(x, y):
    """A curve in coordinates turned by 45 degrees, sorted along the new axis."""
    u = (x - y) / np.sqrt(2)
    v = (x + y) / np.sqrt(2)
    order = np.argsort(u)
    return u[order], v[order]


def noise_margin(q_in, qb_out, qb_in, q_out):
    """Side of the largest square in the smaller lobe, from the two half-cell transfer curves.

    The first curve is qb as a function of q, the second q as a function of qb.
    A cell with only one stable state gives zero or less.
    """
    for values in (q_in, qb_out, qb_in, q_out):
        if len(values) < 3 or not np.all(np.isfinite(values)):
            raise measure.MeasureError("a transfer curve is empty or not finite")
    u_right, v_right = rotated(np.asarray(q_in), np.asarray(qb_out))
    u_left, v_left = rotated(np.asarray(q_out), np.asarray(qb_in))
    low, high = max(u_right[0], u_left[0]), min(u_right[-1], u_left[-1])
    if high <= low:
        raise measure.MeasureError("the transfer curves do not overlap")
    grid = np.linspace(low, high, 2001)
    gap = np.interp(grid, u_right, v_right) - np.interp(grid, u_left, v_left)
    return min(gap.max(), -gap.min()) / np.sqrt(2)


def main():
    folder = measure.run_folder()
    right = measure.load_table(os.path.join(folder, "vtc_right.txt"), scale="v-sweep")
    left = measure.load_table(os.path.join(folder, "vtc_left.txt"), scale="v-sweep")
    margin = noise_margin(measure.column(right, "v(x1.q)"), measure.column(right, "v(x1.qb)"),
                          measure.column(left, "v(x1.qb)"), measure.column(left, "v(x1.q)"))
    measure.report("read_snm_mv", margin * 1e3)


if __name__ == "__main__":
    measure.run(main, "snm")
