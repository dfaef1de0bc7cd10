#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# equaliser_post.py  the all-pass's share of the group delay
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfpost  # noqa: E402

POINTS = (("3g5", 3.5e9), ("6g", 6e9), ("8g5", 8.5e9))


def figures(run):
    f, (through, before, s11) = rfpost.read_wrdata_complex(os.path.join(run, "equaliser.txt"), 3)
    rfpost.check_span(f, 3.5e9, 8.5e9, what="equaliser")
    share = rfpost.group_delay(f, through) - rfpost.group_delay(f, before)
    loss = rfpost.db20(before) - rfpost.db20(through)
    values, names = {}, []
    for tag, point in POINTS:
        values[f"eq_gd_{tag}_ps"] = rfpost.value_at(f, share, point) * 1e12
        values[f"eq_loss_{tag}_db"] = rfpost.value_at(f, loss, point)
        names += [f"eq_gd_{tag}_ps", f"eq_loss_{tag}_db"]
    _, reflection = rfpost.band(f, rfpost.db20(s11), 3.5e9, 8.5e9, what="equaliser")
    values["eq_s11_max_db"] = float(np.max(reflection))
    return rfpost.figure_lines(values, names + ["eq_s11_max_db"])


if __name__ == "__main__":
    sys.exit(rfpost.run_post("equaliser_post", figures))
