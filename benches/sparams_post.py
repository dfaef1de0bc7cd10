#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sparams_post.py  S-parameter figures and Touchstone file
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfpost  # noqa: E402

NAMES = ("peak_s21_db", "f_peak_ghz", "flat_db", "s11_max_db", "s22_max_db",
         "rej_1g8_db", "mu_min", "f_mu_min_ghz")


def figures(run):
    ntwk = rfpost.read_sparams(os.path.join(run, "sparams.txt"))
    lines = rfpost.figure_lines(rfpost.sparams_figures(ntwk), NAMES)
    ntwk.write_touchstone(filename=os.path.join(run, "ouruwb.s2p"))
    return lines


if __name__ == "__main__":
    sys.exit(rfpost.run_post("sparams_post", figures))
