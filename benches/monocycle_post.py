#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# monocycle_post.py  ringing of RFOUT from the monocycle deck
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import rfpost  # noqa: E402
from lna_model import envelope, monocycle, ringing_db, width_s  # noqa: E402

CENTRE_S    = 20e-9                    # monocycle, as the deck sets it
F_CENTRE_HZ = 6e9
EMF_PEAK_V  = 10e-3
BEFORE_S    = 1e-9                     # window, as the model's pulse record
SPAN_S      = 4e-9
RATE_HZ     = 512e9
QUIET_S     = 0.5e-9                   # DC level, before the pulse


def figures(run):
    _, t, (vout, emf) = rfpost.read_checked_run(run, "monocycle.txt", 2)

    # uniform window, as the model's pulse
    start = CENTRE_S - BEFORE_S
    grid = start + np.arange(round(SPAN_S * RATE_HZ)) / RATE_HZ
    if t[0] > start or t[-1] < grid[-1]:
        raise rfpost.PostError(f"monocycle: the transient ({t[0] * 1e9:.4g} to {t[-1] * 1e9:.4g} ns) "
                               f"does not hold {start * 1e9:.4g} to {grid[-1] * 1e9:.4g} ns")
    if np.max(np.diff(t)) > 2 / RATE_HZ:
        raise rfpost.PostError(f"monocycle: a step of {np.max(np.diff(t)) * 1e12:.2f} ps is too coarse")
    v = np.interp(grid, t, vout)
    e = np.interp(grid, t, emf)

    # The deck's EMF against the model's monocycle shows that the source is the model's.
    miss = np.max(np.abs(e - monocycle(grid - CENTRE_S, F_CENTRE_HZ, EMF_PEAK_V)))
    if miss > 0.01 * EMF_PEAK_V:
        raise rfpost.PostError(f"monocycle: the EMF is {miss * 1e3:.3f} mV off the model's monocycle")

    # DC level of RFOUT, then ringing
    quiet = grid < start + QUIET_S
    dc = float(np.mean(v[quiet]))
    v = v - dc
    ringing = float(ringing_db(grid, v))
    width = float(width_s(grid, v))
    peak = float(np.max(envelope(v)))
    return rfpost.figure_lines({"ringing_db": ringing, "width_10db_ps": width * 1e12, "rfout_peak_mv": peak * 1e3,
                                "rfout_dc_mv": dc * 1e3},
                               ["ringing_db", "width_10db_ps", "rfout_peak_mv", "rfout_dc_mv"])


if __name__ == "__main__":
    sys.exit(rfpost.run_post("monocycle_post", figures))
