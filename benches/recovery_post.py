#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# recovery_post.py  gain recovery after a strong burst, from the recovery deck
# ----------------------------------------------------------------------------
# The probe's gain is read through a sliding Hann window of whole probe and
# burst cycles. Every product of probe and burst lies on the grid of their
# common frequency, and a Hann window of length T is zero at every whole
# multiple of 1/T but the neighbours of its centre, so a window with the burst
# two or more bins from the probe rejects it, its harmonics and all their
# mixing products exactly while they are steady; slow drift of the bias after
# the burst is taken down as 1/k^3 of the probe's bin k.
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfpost  # noqa: E402

RECOVERY_SCHEDULE = ("rec_fp_ghz", "rec_fb_ghz", "rec_tp_ns", "rec_ton_ns", "rec_tr_ns",
                     "rec_toff_ns", "rec_window_ns")
DROP_DB      = 1.0     # recovered: the probe's gain within this of its value before the burst
LIMIT_NS     = 20.0    # the row's limit; the record must be able to show it
HOLD_NS      = 5.0     # least time the gain must stay recovered before the record ends
REF_NS       = 4.0     # the reference: windows wholly within this span before the burst
SETTLE_NS    = 2.0     # least time from the probe's full level to the reference span
REF_SPREAD   = 0.05    # dB, largest spread of the gain over the reference span
MIN_SPC      = 8       # least samples per cycle of the burst
BIAS_TOL     = 0.1     # Q1's current within 10 % of 10 x IREF, as the deck's op check
BIAS_DRIFT   = 0.002   # largest move of Q1's mean current from the probe's full level to the burst
OFF_SHARE    = 1e-3    # burst EMF outside its schedule, as a share of its level


def _whole(x, what):
    if abs(x - round(x)) > 1e-6 * max(1.0, abs(x)):
        raise rfpost.PostError(f"recovery: {what} is {x:.6g}, not a whole number")
    return int(round(x))


def hann(n):
    """Periodic Hann window of n points: its transform is zero at every bin but 0 and +-1."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)


def sliding_amplitude(t, v, f, n):
    """(centres, peak amplitude at f) of v through every n-point Hann window on a uniform grid."""
    if len(v) < n:
        raise rfpost.PostError(f"recovery: the record ({len(v)} points) is shorter than a window ({n})")
    dt = rfpost.uniform_step(t, "recovery")
    w = hann(n)
    z = np.convolve(v * np.exp(-2j * np.pi * f * t), w[::-1], mode="valid")
    return t[: len(z)] + n / 2 * dt, 2.0 * np.abs(z) / w.sum()


def window_amplitude(t, v, f, t0, t1):
    """Peak amplitude at f of v through one Hann window from t0 to t1 (grid points)."""
    dt = rfpost.uniform_step(t, "recovery")
    i0, i1 = (t0 - t[0]) / dt, (t1 - t[0]) / dt
    if abs(i0 - round(i0)) > 0.01 or abs(i1 - round(i1)) > 0.01:
        raise rfpost.PostError(f"recovery: {t0 * 1e9:.4g} to {t1 * 1e9:.4g} ns is not on the time grid")
    i0, i1 = int(round(i0)), int(round(i1))
    if i0 < 0 or i1 > len(t) or i1 - i0 < 2:
        raise rfpost.PostError(f"recovery: the record does not hold {t0 * 1e9:.4g} to {t1 * 1e9:.4g} ns")
    w = hann(i1 - i0)
    return float(2.0 * abs(np.sum(w * v[i0:i1] * np.exp(-2j * np.pi * f * t[i0:i1]))) / w.sum())


def recovery_time(tc, gain_db, ref_db, t_start, t_end, drop_db=DROP_DB, hold_s=HOLD_NS * 1e-9):
    """Seconds from t_end until the gain stays within drop_db of ref_db, or None.

    Readings from t_start on count (earlier ones are the reference's); the gain is back where
    |gain - ref| crosses drop_db for the last time, linear between readings. None when it is
    out at the last reading or back for less than hold_s before the record ends."""
    keep = tc >= t_start
    tc, off = tc[keep], np.abs(gain_db[keep] - ref_db)
    out = np.flatnonzero(off > drop_db)
    if len(out) == 0:
        return 0.0
    k = int(out[-1])
    if k == len(tc) - 1:
        return None
    x = (off[k] - drop_db) / (off[k] - off[k + 1])
    t_back = tc[k] + x * (tc[k + 1] - tc[k])
    if tc[-1] - t_back < hold_s:
        return None
    return max(0.0, t_back - t_end)


def schedule(log, t, what="recovery"):
    """The deck's schedule in seconds and hertz, checked against the record and the window."""
    s = {k: log[k] for k in RECOVERY_SCHEDULE}
    fp, fb = s["rec_fp_ghz"] * 1e9, s["rec_fb_ghz"] * 1e9
    tp, ton, tr, toff, tw = (s[k] * 1e-9 for k in ("rec_tp_ns", "rec_ton_ns", "rec_tr_ns",
                                                   "rec_toff_ns", "rec_window_ns"))
    if not (0 < fp and 0 < fb and fp != fb and 0 <= tp and 0 < tr and 0 < tw and ton + tr <= toff):
        raise rfpost.PostError(f"{what}: the schedule is not a probe, a burst and a window: {s}")
    dt = rfpost.uniform_step(t, what)
    n = _whole(tw / dt, "the window in time steps")
    _whole(fp * tw, "the window in probe cycles")
    _whole(fb * tw, "the window in burst cycles")
    if abs(fb - fp) * tw < 2 - 1e-9 or fp * tw < 2 - 1e-9:
        raise rfpost.PostError(f"{what}: the window puts the burst or DC within one bin of the probe")
    if 1.0 / (max(fp, fb) * dt) < MIN_SPC:
        raise rfpost.PostError(f"{what}: {1 / (max(fp, fb) * dt):.1f} samples a cycle, needs {MIN_SPC}")
    if ton - REF_NS * 1e-9 < tp + SETTLE_NS * 1e-9 or ton - REF_NS * 1e-9 < t[0]:
        raise rfpost.PostError(f"{what}: the burst comes before the probe's gain can be read")
    for f, name in ((fp, "probe"), (fb, "burst")):
        _whole(f * (toff - ton - tr), f"the burst's flat top in {name} cycles")
    t_end = toff + tr / 2                           # half amplitude of the falling edge
    if t[-1] - t_end < LIMIT_NS * 1e-9 + HOLD_NS * 1e-9 + tw / 2:
        raise rfpost.PostError(f"{what}: the record ends {(t[-1] - t_end) * 1e9:.2f} ns after the burst, "
                               f"too short to show a recovery of {LIMIT_NS:g} ns")
    return {"fp": fp, "fb": fb, "tp": tp, "ton": ton, "tr": tr, "toff": toff, "tw": tw, "n": n, "t_end": t_end}


def analyse(run):
    """The bench's figures, unrounded, and its curve: {"figs", "tc", "gain", "schedule", "recovered"}."""
    log, t, (vout, emf, ic1, iref) = rfpost.read_checked_run(run, "recovery.txt", 4, RECOVERY_SCHEDULE)
    s = schedule(log, t)
    fp, fb, ton, tr, toff = s["fp"], s["fb"], s["ton"], s["tr"], s["toff"]
    ref0 = ton - REF_NS * 1e-9

    # the EMF against the schedule: the probe's level, and the burst only where it is due
    tc, ep = sliding_amplitude(t, emf, fp, s["n"])
    _, eb = sliding_amplitude(t, emf, fb, s["n"])
    before = (tc - s["tw"] / 2 >= ref0 - 1e-15) & (tc + s["tw"] / 2 <= ton + 1e-15)
    after = tc - s["tw"] / 2 >= toff + tr - 1e-15
    vp = float(np.mean(ep[before]))
    vb = window_amplitude(t, emf, fb, ton + tr, toff)
    if vp <= 0 or vb <= 0:
        raise rfpost.PostError("recovery: the EMF holds no probe or no burst")
    if np.ptp(ep[before]) > 1e-3 * vp:
        raise rfpost.PostError("recovery: the probe's EMF is not steady before the burst")
    if max(eb[before].max(), eb[after].max()) > OFF_SHARE * vb:
        raise rfpost.PostError("recovery: the EMF holds the burst outside the schedule that the log gives")

    # bias before the burst, from the transient itself
    m = (t >= ref0) & (t <= ton)
    ratio = float(np.mean(ic1[m]) / np.mean(iref[m]))
    if abs(ratio / 10 - 1) > BIAS_TOL:
        raise rfpost.PostError(f"recovery: Q1 carries {ratio:.2f} x IREF before the burst, not 10")
    # its mean over each window of whole probe and burst cycles, from the probe's full level on
    dt = t[1] - t[0]
    i0 = int(np.ceil((s["tp"] - t[0]) / dt - 1e-6))
    i1 = i0 + (int(round((ton - t[0]) / dt)) - i0) // s["n"] * s["n"]
    blocks = ic1[i0:i1].reshape(-1, s["n"])
    drift = float(np.ptp(blocks.mean(axis=1)) / np.mean(ic1[m]))
    if drift > BIAS_DRIFT:
        raise rfpost.PostError(f"recovery: Q1's current moves {100 * drift:.2f} % before the burst, "
                               f"so the transient did not start from a settled bias")

    # the probe's transducer gain, 20 log10(2 |Vout| / EMF), along the record
    _, a = sliding_amplitude(t, vout, fp, s["n"])
    if np.any(a <= 0):
        raise rfpost.PostError("recovery: no probe at RFOUT in some window")
    gain = rfpost.db20(2 * a / vp)
    g_ref = float(np.mean(gain[before]))
    if np.ptp(gain[before]) > REF_SPREAD:
        raise rfpost.PostError(f"recovery: the probe's gain moves {np.ptp(gain[before]):.3f} dB before "
                               f"the burst, so the bias or the probe has not settled")

    # during the burst: one window over its flat top; afterwards: the sliding readings
    g_burst = float(rfpost.db20(2 * window_amplitude(t, vout, fp, ton + tr, toff) / vp))
    rec = recovery_time(tc, gain, g_ref, ton, s["t_end"])
    recovered = rec is not None
    if not recovered:
        rec = t[-1] - s["t_end"]                     # longer than the limit: schedule() holds it

    figs = {"recovery_ns": rec * 1e9,
            "gain_probe_db": g_ref,
            "dip_db": g_ref - g_burst,
            "probe_dbm": float(rfpost.vpeak_to_dbm(vp, 4 * rfpost.Z0_OHM)),
            "burst_dbm": float(rfpost.vpeak_to_dbm(vb, 4 * rfpost.Z0_OHM))}
    return {"figs": figs, "tc": tc, "gain": gain, "schedule": s, "recovered": recovered}


def figures(run):
    r = analyse(run)
    if not r["recovered"]:
        print(f"recovery_post: the probe's gain is not back within {DROP_DB:g} dB for {HOLD_NS:g} ns "
              f"by the record's end; recovery_ns is the record's length after the burst", file=sys.stderr)
    return rfpost.figure_lines(r["figs"], list(r["figs"]))


if __name__ == "__main__":
    sys.exit(rfpost.run_post("recovery_post", figures))
