#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_post.py  noise figure across the band
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfpost  # noqa: E402

NAMES = ("nf_max_db", "nf_min_db", "f_nf_max_ghz")


def figures(run):
    f, inoise = rfpost.read_noise(os.path.join(run, "noise.txt"))
    return rfpost.figure_lines(rfpost.noise_figures(f, inoise), NAMES)


if __name__ == "__main__":
    sys.exit(rfpost.run_post("noise_post", figures))
