#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# train_recovery_post.py  gain recovery after a train of strong monocycles
# ----------------------------------------------------------------------------
# The train_recovery deck's probe is read as the recovery post reads its own:
# through a sliding Hann window of whole probe cycles. Before the train the
# EMF holds the probe alone, so the reference is exact; a window that holds a
# monocycle reads the pulse's own spectrum at 4 GHz, so the figure is only the
# time from the last pulse until the gain stays within 1 dB of the reference.
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import recovery_post  # noqa: E402
import rfpost  # noqa: E402

SCHEDULE = ("rec_fp_ghz", "rec_tp_ns", "train_first_ns", "train_period_ns", "train_pulses", "rec_window_ns")
TAU_SPAN = 6.0       # a monocycle's EMF is below 1e-7 of its peak beyond 6 tau of its centre
F_CENTRE = 6e9


def analyse(run):
    log, t, (vout, emf, ic1, iref) = rfpost.read_checked_run(run, "train_recovery.txt", 4, SCHEDULE)
    fp = log["rec_fp_ghz"] * 1e9
    tp, first, period, tw = (log[k] * 1e-9 for k in ("rec_tp_ns", "train_first_ns", "train_period_ns",
                                                      "rec_window_ns"))
    pulses = int(round(log["train_pulses"]))
    if pulses < 1 or fp * tw < 2 - 1e-9:
        raise rfpost.PostError(f"train_recovery: the schedule is not a probe, a train and a window: {log}")
    dt = rfpost.uniform_step(t, "train_recovery")
    n = recovery_post._whole(tw / dt, "the window in time steps")
    recovery_post._whole(fp * tw, "the window in probe cycles")
    ref0 = first - recovery_post.REF_NS * 1e-9
    if ref0 < tp + recovery_post.SETTLE_NS * 1e-9:
        raise rfpost.PostError("train_recovery: the train comes before the probe's gain can be read")
    half = TAU_SPAN / (2 * np.pi * F_CENTRE)
    t_last = first + (pulses - 1) * period
    t_end = t_last + half
    if t[-1] - t_end < (recovery_post.LIMIT_NS + recovery_post.HOLD_NS) * 1e-9 + tw / 2:
        raise rfpost.PostError(f"train_recovery: the record ends {(t[-1] - t_end) * 1e9:.2f} ns after the "
                               f"train, too short to show a recovery of {recovery_post.LIMIT_NS:g} ns")

    tc, ep = recovery_post.sliding_amplitude(t, emf, fp, n)
    before = (tc - tw / 2 >= ref0 - 1e-15) & (tc + tw / 2 <= first - half + 1e-15)
    if not np.any(before):
        raise rfpost.PostError("train_recovery: no whole window before the train")
    vp = float(np.mean(ep[before]))
    if vp <= 0 or np.ptp(ep[before]) > 1e-3 * vp:
        raise rfpost.PostError("train_recovery: the probe's EMF is not steady before the train")
    # the train's peak EMF, from the record
    near = np.abs(t - first) < half
    vpk = float(np.max(np.abs(emf[near])))

    m = (t >= ref0) & (t <= first - half)
    ratio = float(np.mean(ic1[m]) / np.mean(iref[m]))
    if abs(ratio / 10 - 1) > recovery_post.BIAS_TOL:
        raise rfpost.PostError(f"train_recovery: Q1 carries {ratio:.2f} x IREF before the train, not 10")

    _, a = recovery_post.sliding_amplitude(t, vout, fp, n)
    if np.any(a <= 0):
        raise rfpost.PostError("train_recovery: no probe at RFOUT in some window")
    gain = rfpost.db20(2 * a / vp)
    g_ref = float(np.mean(gain[before]))
    if np.ptp(gain[before]) > recovery_post.REF_SPREAD:
        raise rfpost.PostError(f"train_recovery: the probe's gain moves {np.ptp(gain[before]):.3f} dB "
                               f"before the train, so the bias or the probe has not settled")
    rec = recovery_post.recovery_time(tc, gain, g_ref, first - half, t_end)
    recovered = rec is not None
    if not recovered:
        rec = t[-1] - t_end
    figs = {"train_recovery_ns": rec * 1e9,
            "gain_probe_db": g_ref,
            "probe_dbm": float(rfpost.vpeak_to_dbm(vp, 4 * rfpost.Z0_OHM)),
            "train_peak_dbm": float(rfpost.vpeak_to_dbm(vpk, 4 * rfpost.Z0_OHM))}
    return {"figs": figs, "recovered": recovered}


def figures(run):
    r = analyse(run)
    if not r["recovered"]:
        print(f"train_recovery_post: the probe's gain is not back within {recovery_post.DROP_DB:g} dB "
              f"for {recovery_post.HOLD_NS:g} ns by the record's end; train_recovery_ns is the record's "
              f"length after the train", file=sys.stderr)
    return rfpost.figure_lines(r["figs"], list(r["figs"]))


if __name__ == "__main__":
    sys.exit(rfpost.run_post("train_recovery_post", figures))
