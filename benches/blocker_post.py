#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# blocker_post.py  gain lost under a CW blocker, from the blocker deck
# ----------------------------------------------------------------------------
# The probe is read through the recovery post's sliding Hann window (2 ns,
# whole cycles of probe and blocker). The gain before the blocker is the mean
# over windows wholly from 3 to 5 ns; under it, the mean over windows wholly
# within the deck's read span. desense_db is the first less the second, and
# ic1_drop_pct Q1's mean current under the blocker against before it.
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import recovery_post  # noqa: E402
import rfpost  # noqa: E402

SCHEDULE = ("blk_fp_ghz", "blk_fb_ghz", "blk_ton_ns", "blk_window_ns", "blk_read_from_ns", "blk_read_to_ns")
REF_FROM_NS = 3.0


def figures(run):
    log, t, (vout, emf, ic1, iref) = rfpost.read_checked_run(run, "blocker.txt", 4, SCHEDULE)
    fp, fb = log["blk_fp_ghz"] * 1e9, log["blk_fb_ghz"] * 1e9
    ton, tw, r0, r1 = (log[k] * 1e-9 for k in ("blk_ton_ns", "blk_window_ns", "blk_read_from_ns",
                                               "blk_read_to_ns"))
    dt = rfpost.uniform_step(t, "blocker")
    n = recovery_post._whole(tw / dt, "the window in time steps")
    recovery_post._whole(fp * tw, "the window in probe cycles")
    recovery_post._whole(fb * tw, "the window in blocker cycles")
    if abs(fp - fb) * tw < 2 - 1e-9:
        raise rfpost.PostError("blocker: the window puts the blocker within one bin of the probe")
    if t[-1] < r1 - dt:
        raise rfpost.PostError("blocker: the record ends before the read span")
    tc, ep = recovery_post.sliding_amplitude(t, emf, fp, n)
    before = (tc - tw / 2 >= REF_FROM_NS * 1e-9 - 1e-15) & (tc + tw / 2 <= ton + 1e-15)
    under = (tc - tw / 2 >= r0 - 1e-15) & (tc + tw / 2 <= r1 + 1e-15)
    if not np.any(before) or not np.any(under):
        raise rfpost.PostError("blocker: no whole window before the blocker or in the read span")
    vp = float(np.mean(ep[before]))
    if vp <= 0 or np.ptp(ep[under]) > 1e-3 * vp:
        raise rfpost.PostError("blocker: the probe's EMF is not steady")
    _, eb = recovery_post.sliding_amplitude(t, emf, fb, n)
    vb = float(np.mean(eb[under]))
    _, a = recovery_post.sliding_amplitude(t, vout, fp, n)
    if np.any(a[before | under] <= 0):
        raise rfpost.PostError("blocker: no probe at RFOUT in some window")
    gain = rfpost.db20(2 * a / vp)
    g0, g1 = float(np.mean(gain[before])), float(np.mean(gain[under]))
    m0 = (t >= REF_FROM_NS * 1e-9) & (t <= ton)
    m1 = (t >= r0) & (t <= r1)
    drop = 100.0 * (1.0 - np.mean(ic1[m1]) / np.mean(ic1[m0]))
    figs = {"gain_db": g0, "gain_blocked_db": g1, "desense_db": g0 - g1,
            "gain_spread_db": float(np.ptp(gain[under])), "ic1_drop_pct": float(drop),
            "blocker_dbm": float(rfpost.vpeak_to_dbm(vb, 4 * rfpost.Z0_OHM))}
    return rfpost.figure_lines(figs, list(figs))


if __name__ == "__main__":
    sys.exit(rfpost.run_post("blocker_post", figures))
