#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# twotone_post.py  input IP3 from the twotone deck
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfpost  # noqa: E402

F_LOW_HZ      = 4.0e9                  # tones, as the deck sets them
F_HIGH_HZ     = 4.5e9
PERIOD_S      = 2e-9                   # common period of both tones
F_IM3_LOW_HZ  = 2 * F_LOW_HZ - F_HIGH_HZ   # 3.5 GHz
F_IM3_HIGH_HZ = 2 * F_HIGH_HZ - F_LOW_HZ   # 5 GHz


def whole_periods(t, columns):
    """The columns over the most whole 2 ns periods that the record holds, and its grid."""
    dt = rfpost.uniform_step(t, "twotone")
    per_period = PERIOD_S / dt
    if abs(per_period - round(per_period)) > 1e-3:
        raise rfpost.PostError(f"twotone: the step puts {per_period:.4f} points in 2 ns, not a whole number")
    per_period = int(round(per_period))
    periods = len(t) // per_period
    if periods < 1:
        raise rfpost.PostError(f"twotone: the record ({len(t)} points) holds no whole 2 ns period")
    n = periods * per_period
    return t[0], dt, [c[:n] for c in columns]


def figures(run):
    log = rfpost.read_log_values(os.path.join(run, "run.log"), required=("bias_ok",))
    if log["bias_ok"] != 1:
        raise rfpost.PostError("the deck's bias check failed (bias_ok = 0)")
    t, (vout, emf) = rfpost.read_wrdata_real(os.path.join(run, "twotone.txt"), 2)
    t0, dt, (vout, emf) = whole_periods(t, (vout, emf))

    def tone_dbm(v, f, r_ohm=rfpost.Z0_OHM):
        return float(rfpost.vpeak_to_dbm(rfpost.tone_amplitude(v, t0, dt, f), r_ohm))

    # available power of each tone: EMF^2 / (8 R)
    p_in = {f: tone_dbm(emf, f, 4 * rfpost.Z0_OHM) for f in (F_LOW_HZ, F_HIGH_HZ)}
    if abs(p_in[F_LOW_HZ] - p_in[F_HIGH_HZ]) > 0.01:
        raise rfpost.PostError(f"twotone: the tones differ by {p_in[F_LOW_HZ] - p_in[F_HIGH_HZ]:.3f} dB")
    p_tone = p_in[F_LOW_HZ]

    # output into 50 ohm, each product beside its nearer tone
    out = {f: tone_dbm(vout, f) for f in (F_LOW_HZ, F_HIGH_HZ, F_IM3_LOW_HZ, F_IM3_HIGH_HZ)}
    iip3_low = p_tone + (out[F_LOW_HZ] - out[F_IM3_LOW_HZ]) / 2
    iip3_high = p_tone + (out[F_HIGH_HZ] - out[F_IM3_HIGH_HZ]) / 2
    figs = {"tone_dbm":         p_tone,
            "pout_4g_dbm":      out[F_LOW_HZ],
            "pout_im3_3g5_dbm": out[F_IM3_LOW_HZ],
            "pout_im3_5g_dbm":  out[F_IM3_HIGH_HZ],
            "iip3_lo_dbm":      iip3_low,
            "iip3_hi_dbm":      iip3_high,
            "iip3_dbm":         min(iip3_low, iip3_high)}
    return rfpost.figure_lines(figs, list(figs))


if __name__ == "__main__":
    sys.exit(rfpost.run_post("twotone_post", figures))
