#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# p1db_post.py  input P1dB and peak VCE from the p1db deck
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfpost  # noqa: E402


def figures(run):
    log = rfpost.read_log_values(os.path.join(run, "run.log"),
                                 required=rfpost.P1DB_SCHEDULE + ("vce_dc_max_v",),
                                 optional=rfpost.P1DB_SHORT)
    t, (vout, *vces) = rfpost.read_wrdata_real(os.path.join(run, "p1db.txt"), 6)
    pavs, pout = rfpost.p1db_steps(t, vout, log)
    g0, ip1db = rfpost.compression_point(pavs, pout - pavs)
    if ip1db is None:
        # Print the gain before failing to show how short the schedule fell.
        print(rfpost.format_figure("gain_6g_db", g0))
        raise rfpost.PostError(
            f"no 1 dB compression within the steps: the gain falls from {g0:.2f} dB to "
            f"{pout[-1] - pavs[-1]:.2f} dB at {pavs[-1]:g} dBm; extend the schedule")

    # signal peaks and DC point
    vce = max(rfpost.vce_peak(t, vces, pavs, ip1db, log), log["vce_dc_max_v"])
    return rfpost.figure_lines({"ip1db_dbm": ip1db, "gain_6g_db": g0, "vce_max_v": vce},
                               ("ip1db_dbm", "gain_6g_db", "vce_max_v"))


if __name__ == "__main__":
    sys.exit(rfpost.run_post("p1db_post", figures))
