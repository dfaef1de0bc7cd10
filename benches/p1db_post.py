#!/usr/bin/env python3
"""p1db bench post: input 1 dB compression at 6 GHz from $SIGNOFF_DIR/p1db.txt and run.log.

The deck ran one transient whose source steps up in equal dB steps, printed its schedule
(rfpost.P1DB_SCHEDULE) and its DC figures vce_dc_max_v and vce_off_max_v (IREF off; both required) into
run.log, and wrote `wrdata p1db.txt v(rfout) vce_q1 vce_q2 vce_q3 vce_q4 vce_qref` on a
linearized grid. Prints, rounded (see rfpost.FIGURES):
  ip1db_dbm    available input power where the gain is 1 dB below small-signal, interpolated
  gain_6g_db   small-signal gain: the mean of the first 3 steps' Pout - Pavs
  vce_max_v    highest VCE of any device up to the end of the first step at or above ip1db_dbm,
               signal peaks included, or vce_dc_max_v or vce_off_max_v if higher
Exits 1, with the reason on stderr, when a figure can't be computed, and when the amplifier does
not compress within the steps (gain_6g_db is printed then, ip1db_dbm is not).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfpost  # noqa: E402


def figures(run):
    log = rfpost.read_log_values(os.path.join(run, "run.log"),
                                 required=rfpost.P1DB_SCHEDULE + ("vce_dc_max_v", "vce_off_max_v"))
    t, (vout, *vces) = rfpost.read_wrdata_real(os.path.join(run, "p1db.txt"), 6)
    pavs, pout = rfpost.p1db_steps(t, vout, log)
    g0, ip1db = rfpost.compression_point(pavs, pout - pavs)
    if ip1db is None:
        print(rfpost.format_figure("gain_6g_db", g0))
        raise rfpost.PostError(
            f"no 1 dB compression within the steps: the gain falls from {g0:.2f} dB to "
            f"{pout[-1] - pavs[-1]:.2f} dB at {pavs[-1]:g} dBm; extend the schedule")
    vce = max(rfpost.vce_peak(t, vces, pavs, ip1db, log["p1db_tstep_ns"]),
              log["vce_dc_max_v"], log["vce_off_max_v"])        # signal, DC, and IREF off
    return rfpost.figure_lines({"ip1db_dbm": ip1db, "gain_6g_db": g0, "vce_max_v": vce},
                               ("ip1db_dbm", "gain_6g_db", "vce_max_v"))


if __name__ == "__main__":
    sys.exit(rfpost.run_post("p1db_post", figures))
