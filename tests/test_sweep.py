# ----------------------------------------------------------------------------
# test_sweep.py  tests of tools/sweep.py against hand-computed cases
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import sweep  # noqa: E402

LIMITS = CASES / "sweep_limits.toml"

# figures the decks print into run.log; the posts print the rest into post.log
DECK = {"ic1_ma", "iref_ma", "ic1_ratio", "bias_ok", "vce_dc_max_v"}
NGSPICE = ("", "Note: No compatibility mode selected!", "Circuit: * run at tt, 1.8 v, 27 c",
           "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 1")
SCHEDULE = ("p1db_pstart_dbm = -34", "p1db_nsteps = 20")


def expected(case):
    text = (CASES / case).read_text()
    return {match[1]: float(match[2]) for match in re.finditer(r"^# expect ([\w.]+) = (\S+)$", text, re.M)}


def table(case):
    rows = [line.split() for line in (CASES / case).read_text().splitlines() if line and line[0] != "#"]
    head, body = rows[0], rows[1:]
    return {row[0]: dict(zip(head[1:], row[1:])) for row in body}


def write_runs(runs, bench, case, rename=None):
    for folder, values in table(case).items():
        place = runs / "spec" / bench / (rename(folder) if rename else folder)
        place.mkdir(parents=True)
        deck = [f"{name} = {word}" for name, word in values.items() if name in DECK]
        post = [f"{name} = {word}" for name, word in values.items() if name not in DECK]
        (place / "run.log").write_text("\n".join(NGSPICE + SCHEDULE * (bench == "p1db") + tuple(deck)) + "\n")
        (place / "post.log").write_text("\n".join(post) + "\n")
    return runs


@pytest.fixture
def runs(tmp_path):
    write_runs(tmp_path / "runs", "sparams", "sweep_sparams.txt")
    write_runs(tmp_path / "runs", "p1db", "sweep_p1db.txt")
    return tmp_path / "runs"


def run_sweep(*words):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "sweep.py"), *map(str, words)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def mismatch(runs, record, samples=4, limits=LIMITS, label="schematic"):
    return run_sweep("mismatch", runs, "--benches", "sparams", "--corners", "tt", "--samples", samples,
                     "--command", "signoff sim made-up", "--limits", limits, "--record", record,
                     *(["--label", label] if label else []))


def iref(runs, record, limits=LIMITS, label="extracted"):
    return run_sweep("iref", runs, "--benches", "sparams,p1db", "--corners", "ss,ff", "--scales", "0.95,1.05",
                     "--command", "signoff sim made-up", "--limits", limits, "--record", record,
                     *(["--label", label] if label else []))


def summaries(runs):
    limits = sweep.read_limits(LIMITS, sweep.FIGURES)
    return {summary.figure.split(".")[1]: summary
            for summary in sweep.mismatch_summaries(runs, "sparams", "tt", 4, limits)}


# ----------------------------------------------------------------------------
# statistics
# ----------------------------------------------------------------------------
def test_mismatch_statistics(runs):
    found = summaries(runs)
    for key, value in expected("sweep_sparams.txt").items():
        name, what = key.split(".")
        summary = found[name]
        got = {"mean": summary.mean, "sigma": summary.sigma, "worst": summary.worst,
               "met": summary.yields()[0][1] if summary.yields() else None}[what]
        assert got == pytest.approx(value, abs=2e-4), key


def test_worst_in_either_order(tmp_path):
    # samples numbered backwards, so each figure's worst comes first instead of second or last
    count = 4
    write_runs(tmp_path, "sparams", "sweep_sparams.txt",
               rename=lambda folder: re.sub(r"_(\d)$", lambda match: f"_{count + 1 - int(match[1])}", folder))
    found = summaries(tmp_path)
    assert [found[name].worst for name in ("peak_s21_db", "s11_max_db", "mu_min")] == [8, -7.5, 1.0]
    assert found["peak_s21_db"].values == [14, 12, 8, 10]


def test_figure_without_limit_has_no_worst(runs):
    found = summaries(runs)
    assert found["f_peak_ghz"].worst is None and found["f_peak_ghz"].yields() == []


def test_worst_between_two_bounds():
    window = sweep.Limit(("window",), low=1.0, high=3.0)
    assert window.margin(2.5) == pytest.approx(0.5)
    for values in ([1.2, 2.9], [2.9, 1.2]):
        worst = sweep.mismatch_table([sweep.Summary("bench.x", values, [window])])[1][0][6]
        assert worst == "2.9"


def test_limits_merge_and_strictness():
    limits = sweep.read_limits(LIMITS, sweep.FIGURES)
    assert [limit.rows for limit in limits["sparams.peak_s21_db"]] == [("peak", "peak_mismatch")]
    mu = limits["sparams.mu_min"][0]
    assert mu.strict and not mu.met(1.0) and mu.met(1.001)
    s11 = limits["sparams.s11_max_db"][0]
    assert s11.met(-8) and not s11.met(-7.99) and s11.text() == "≤ -8 dB"
    assert "power.p_mw" not in limits


def test_project_limits_are_all_read():
    limits = sweep.read_limits(sweep.LIMITS, sweep.FIGURES)
    assert limits["sparams.mu_min"][0].strict
    assert {"sparams.peak_s21_db", "sparams.s11_max_db", "p1db.ip1db_dbm"} <= set(limits)


# ----------------------------------------------------------------------------
# records
# ----------------------------------------------------------------------------
def test_mismatch_record(runs, tmp_path):
    record = tmp_path / "record.md"
    done = mismatch(runs, record)
    assert done.returncode == 0, done.stderr
    text = record.read_text()
    assert "signoff sim made-up" in text and "tools/sweep.py mismatch" in text
    assert "Every figure is schematic" in text
    assert "| sparams.peak_s21_db | 4 | 8 | 11 | 2.58 | 14 | 8 | ≥ 9 dB | 75.0 % (3 of 4) |" in text
    assert "| sparams.mu_min | 4 | 1 | 1.15 | 0.129 | 1.3 | 1 | > 1 | 75.0 % (3 of 4) |" in text
    assert "sparams.peak_s21_db" in done.stdout


def test_iref_record(runs, tmp_path):
    record = tmp_path / "record.md"
    done = iref(runs, record)
    assert done.returncode == 0, done.stderr
    text = record.read_text()
    answer = expected("sweep_p1db.txt")
    assert f"{answer['missed']:.0f} of {answer['judged']:.0f} judged cells missed" in text
    assert "| p1db.ip1db_dbm | ≥ -24 dBm | -20 met | -24 met | -24.5 missed | -23 met |" in text
    assert "| p1db.vce_max_v | ≤ 1.5 V | 1.2 met | 1.5 met | 1.51 missed | 1.4 met |" in text
    assert "| p1db.gain_6g_db | ≥ 14 dB (tt only) | 14 | 15 | 13 | 16 |" in text
    assert "| sparams.mu_min | > 1 | 1.2 met | 1 missed | 1.1 met | 1.3 met |" in text
    assert "| figure | limit | ss ×0.95 | ss ×1.05 | ff ×0.95 | ff ×1.05 |" in text
    assert "Every figure is extracted" in text


def test_pad_record(tmp_path):
    # the IREF case's points renamed to the pad sweep's folders: 0.95 becomes 0 F and 1.05 becomes 25 fF more
    names = {"0.95": "0.0", "1.05": "2.5e-14"}
    rename = lambda folder: re.sub(r"_iref_scale_(\S+)$", lambda match: f"_c_extra_{names[match[1]]}", folder)
    runs = write_runs(tmp_path / "runs", "sparams", "sweep_sparams.txt", rename)
    write_runs(runs, "p1db", "sweep_p1db.txt", rename)
    record = tmp_path / "record.md"
    done = run_sweep("pad", runs, "--benches", "sparams,p1db", "--corners", "ss,ff", "--scales", "0,25e-15",
                     "--command", "signoff sim made-up", "--limits", LIMITS, "--record", record, "--label", "extracted")
    assert done.returncode == 0, done.stderr
    text = record.read_text()
    assert "| figure | limit | ss +0 fF | ss +25 fF | ff +0 fF | ff +25 fF |" in text
    assert "| p1db.ip1db_dbm | ≥ -24 dBm | -20 met | -24 met | -24.5 missed | -23 met |" in text
    assert "# Pad tolerance: sparams, p1db with +0 fF, +25 fF at RFIN" in text
    assert "c_extra farads at RFIN beyond the fitted pad" in text


def test_pad_refuses_missing_point(runs, tmp_path):
    # the folders hold IREF points, so no c_extra point is there
    done = run_sweep("pad", runs, "--benches", "sparams", "--corners", "ss", "--scales", "0",
                     "--command", "signoff sim made-up", "--limits", LIMITS, "--record", tmp_path / "r.md",
                     "--label", "extracted")
    assert done.returncode != 0 and "ss_c_extra_0.0 is missing" in done.stderr


def test_label_is_required(runs, tmp_path):
    record = tmp_path / "record.md"
    done = mismatch(runs, record, label=None)
    assert done.returncode != 0 and "--label" in done.stderr
    assert not record.exists()


# ----------------------------------------------------------------------------
# inputs that must fail
# ----------------------------------------------------------------------------
def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


SAMPLE_2 = Path("spec/sparams/tt_sample_2")


@pytest.mark.parametrize("spoil, reason", [
    (lambda runs: shutil.rmtree(runs / "spec/sparams/tt_sample_3"), "holds 3 samples"),
    (lambda runs: (runs / "spec/sparams/tt_sample_4").rename(runs / "spec/sparams/tt_sample_5"), "is missing"),
    (lambda runs: shutil.rmtree(runs), "holds 0 samples"),
    (lambda runs: (runs / SAMPLE_2 / "post.log").unlink(), "post.log"),
    (lambda runs: edit(runs / SAMPLE_2 / "post.log", "mu_min = 1.0\n", ""), "gives no mu_min"),
    (lambda runs: edit(runs / SAMPLE_2 / "run.log", "ic1_ratio = 10\n", ""), "gives no ic1_ratio"),
    (lambda runs: edit(runs / SAMPLE_2 / "post.log", "flat_db = 2", "flat_db = 2.0.1"), "not a number"),
    (lambda runs: edit(runs / SAMPLE_2 / "post.log", "peak_s21_db = 8", "peak_s21_db = nan"), "not finite"),
    (lambda runs: edit(runs / SAMPLE_2 / "post.log", "flat_db = 2", "flat_db = 2\nflat_db = 2"), "more than once"),
])
def test_mismatch_refuses(runs, tmp_path, spoil, reason):
    spoil(runs)
    record = tmp_path / "record.md"
    done = mismatch(runs, record)
    assert done.returncode != 0 and reason in done.stderr
    assert not record.exists()


def test_mismatch_refuses_fewer_samples_than_asked(runs, tmp_path):
    done = mismatch(runs, tmp_path / "record.md", samples=5)
    assert done.returncode != 0 and "holds 4 samples at tt, not 5" in done.stderr


def test_iref_refuses_missing_point(runs, tmp_path):
    shutil.rmtree(runs / "spec/p1db/ff_iref_scale_1.05")
    done = iref(runs, tmp_path / "record.md")
    assert done.returncode != 0 and "ff_iref_scale_1.05 is missing" in done.stderr


@pytest.mark.parametrize("text, reason", [
    (None, "can't read the limits"),
    ("[[spec]\nname = ", "can't read the limits"),
    ('[[spec]]\nname = "odd"\nfigure = "sparams.peak_s21_db"\n', "neither min nor max"),
    ('[[spec]]\nname = "odd"\nfigure = "sparams.gain_db"\nmin = 1\n', "does not read"),
])
def test_refuses_bad_limits(runs, tmp_path, text, reason):
    limits = tmp_path / "limits.toml"
    if text is not None:
        limits.write_text(text)
    done = mismatch(runs, tmp_path / "record.md", limits=limits)
    assert done.returncode != 0 and reason in done.stderr


def test_command_bench_read_from_its_own_log(tmp_path):
    folder = tmp_path / "ss_sample_1"
    folder.mkdir()
    values = {name: 1.0 for name in sweep.FIGURES["wired"]}
    values["nf_max_db"] = 5.39
    (folder / "command.log").write_text("wired bench\n" + "".join(f"{n} = {v}\n" for n, v in values.items()))
    assert sweep.read_run(folder, "wired")["nf_max_db"] == 5.39

    # a deck's logs are not where a command bench prints
    (folder / "command.log").unlink()
    (folder / "run.log").write_text("".join(f"{n} = {v}\n" for n, v in values.items()))
    with pytest.raises(sweep.SweepError, match="command.log"):
        sweep.read_run(folder, "wired")


def test_own_rows_limit_the_wired_figures():
    limits = sweep.read_limits(ROOT / "signoff" / "ouruwb.toml", ["wired"])
    # nf_wired (5.3 dB, every corner) and nf_wired_mismatch (5.5 dB, ss); nf_wired_high's 5.5 dB
    # holds only at wire_high=1, where no sweep runs, so it is not among them
    nf = {limit.high: limit for limit in limits["wired.nf_max_db"]}
    assert sorted(nf) == [5.3, 5.5]
    assert nf[5.3].applies("ff") and nf[5.5].applies("ss") and not nf[5.5].applies("ff")
    assert [limit.low for limit in limits["wired.peak_s21_db"]] == [9.5]


def test_configuration_brings_its_included_limits():
    limits = sweep.read_limits(ROOT / "signoff" / "ouruwb.toml", ["noise", "wired"])
    assert [limit.high for limit in limits["noise.nf_max_db"]] == [5.5]
    assert "wired.nf_max_db" in limits
