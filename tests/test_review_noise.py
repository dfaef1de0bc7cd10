# ----------------------------------------------------------------------------
# test_review_noise.py  NF's breakdown by element from .noise's generators
# ----------------------------------------------------------------------------
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "review_noise"
sys.path.insert(0, str(ROOT / "benches"))
import review_noise_post  # noqa: E402
import rfpost  # noqa: E402


@pytest.fixture
def run(tmp_path):
    for name in ("contributions.txt", "cells.spice"):
        shutil.copy(CASE / name, tmp_path / name)
    return tmp_path


def test_breakdown_sums_units_and_names_the_extraction(run):
    lines = review_noise_post.figures(str(run))
    # the case's generators add to 0.9 of the source's noise: F = 1.9
    assert lines[0] == f"nf_db = {10 * math.log10(1.9):.3f}"
    table = (run / "breakdown.txt").read_text().splitlines()
    first = table[2].split()
    # X1 and X2, the same model on the same nets, are one element with two thirds of the added noise
    assert first[0] == "npn13g2(c1,b1,e1)" and first[1] == "66.7"
    assert first[2] == f"{10 * math.log10(1.9) - 10 * math.log10(1.3):.3f}"
    names = [line.split()[0] for line in table[2:]]
    assert names == ["npn13g2(c1,b1,e1)", "xbrd.xl1", "rppd(vcc,out)"]


def test_generators_that_do_not_add_up_are_refused(run):
    text = (run / "contributions.txt").read_text().replace("onoise_spectrum = ", "onoise_spectrum = 2")
    (run / "contributions.txt").write_text(text)
    with pytest.raises(rfpost.PostError, match="add to"):
        review_noise_post.figures(str(run))


def test_unparsed_line_is_refused(run):
    with open(run / "contributions.txt", "a") as f:
        f.write("onoise_q.xdut.x9.qnpn13g2 = not-a-number\n")
    with pytest.raises(rfpost.PostError, match="unparsed"):
        review_noise_post.figures(str(run))
