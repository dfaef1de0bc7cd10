#!/usr/bin/env python3
"""sparams bench post: figures from $SIGNOFF_DIR/sparams.txt, and $SIGNOFF_DIR/ouruwb.s2p.

The deck wrote `wrdata sparams.txt s_1_1 s_2_1 s_1_2 s_2_2` after `.sp` from 0.1 to 30 GHz with
50 ohm ports. Prints, rounded (see rfpost.FIGURES):
  peak_s21_db, f_peak_ghz   highest |S21| from 0.1 to 30 GHz, and where
  flat_db                   peak_s21_db less the lowest S21 from 3.5 to 8.5 GHz (edges interpolated)
  s11_max_db, s22_max_db    highest S11, S22 from 3.5 to 8.5 GHz
  rej_1g8_db                peak_s21_db less S21 at 1.8 GHz (interpolated in dB)
  mu_min, f_mu_min_ghz      lowest Edwards-Sinsky mu (load plane, (1-|S11|^2)/...) from 0.1 to 30 GHz, and where
Exits 1, with the reason on stderr, when a figure can't be computed.
"""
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
