"""Settling of the nodes of a start-up run: the last instant each lies outside a
band about its final value, the final value being its mean over a closing window."""
import sys

import numpy as np


def settle_time(time, values, band, window):
    """Returns (final, settle time), or exits when the node is zero at the end
    or still outside the band inside the closing window."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(time) < 2 or len(time) != len(values) or not np.all(np.isfinite(values)):
        sys.exit("settling: the record is empty, uneven or not a number")
    late = time >= time[-1] - window
    final = float(np.mean(values[late]))
    if final == 0:
        sys.exit("settling: the node is zero at the end of the run")
    outside = np.abs(values - final) > band * abs(final)
    settle = float(time[np.nonzero(outside)[0][-1]]) if outside.any() else float(time[0])
    if settle > time[-1] - window:
        sys.exit(f"settling: still outside the band at {settle:.6g} s, inside the closing window")
    return final, settle


def slowest(trace, names, band, window):
    """Prints each node's final value and settling time, and returns the slowest."""
    worst = None
    for name in names:
        if name not in trace:
            sys.exit(f"settling: the run saved no {name}")
        final, settle = settle_time(trace["time"], trace[name], band, window)
        print(f"{name}: final {final:.5g}, within {band:.0%} after {settle * 1e6:.1f} us")
        worst = settle if worst is None else max(worst, settle)
    if worst is None:
        sys.exit("settling: no node named")
    return worst
