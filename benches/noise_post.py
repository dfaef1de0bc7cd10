#!/usr/bin/env python3
"""noise bench post: noise figure from $SIGNOFF_DIR/noise.txt.

The deck wrote `wrdata noise.txt inoise_spectrum onoise_spectrum` after
`.noise v(rfout) vsrc lin 51 3.5e9 8.5e9`, with a noiseless 50 ohm source resistor, so
F = 1 + inoise^2 / (4 k T0 Rs), T0 = 290 K (rfpost.noise_factor). Prints, rounded (see rfpost.FIGURES):
  nf_max_db, nf_min_db, f_nf_max_ghz   over 3.5 to 8.5 GHz
Exits 1, with the reason on stderr, when a figure can't be computed.
"""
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
