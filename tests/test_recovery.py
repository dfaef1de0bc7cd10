# ----------------------------------------------------------------------------
# test_recovery.py  the recovery bench's post against synthetic records
# ----------------------------------------------------------------------------
# Each record is written here on the deck's own grid and schedule: a probe
# whose gain is known at every instant, a 1 V burst with a harmonic and mixing
# products at RFOUT, and a slow drift after the burst, so the post must reject
# all of them to read the gain it was given.
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
sys.path.insert(0, str(BENCHES))
import recovery_post  # noqa: E402
import rfpost  # noqa: E402
from test_rfpost import printed  # noqa: E402  the posts' 'name = value' reader, shared

NAMES = ["recovery_ns", "gain_probe_db", "dip_db", "probe_dbm", "burst_dbm"]

# the deck's schedule (benches/recovery.sp); test_deck_schedule holds the two equal
SCHEDULE = {"rec_fp_ghz": 4, "rec_fb_ghz": 6, "rec_tp_ns": 1, "rec_ton_ns": 7, "rec_tr_ns": 0.5,
            "rec_toff_ns": 12, "rec_window_ns": 1}
DT = 1 / 192e9                          # 32 points a burst cycle: the synthetic records (the deck steps 0.625 ps)
T_STOP = 38e-9
T_END = 12.25e-9                        # half amplitude of the burst's falling edge
V0DBM = math.sqrt(8 * 50 * 1e-3)        # EMF for 0 dBm available


def run_post(run_dir):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run([sys.executable, str(BENCHES / "recovery_post.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def envelope(t, ton, tr, toff):
    """The deck's burst envelope: raised-cosine edges of tr, flat from ton + tr to toff."""
    rise = np.clip((t - ton) / tr, 0, 1)
    fall = np.clip((t - toff) / tr, 0, 1)
    return (0.5 - 0.5 * np.cos(np.pi * rise)) * (0.5 + 0.5 * np.cos(np.pi * fall))


def write_case(run, gain_db, t_stop=T_STOP, ic1_drift=0.0, log_extra="", bias_ok=1, probe_dbm=-40):
    """A run folder: recovery.txt with the probe's gain following gain_db(t), and run.log."""
    t = np.arange(int(round(t_stop / DT)) + 1) * DT
    fp, fb = 4e9, 6e9
    vp, vb = V0DBM * 10 ** (probe_dbm / 20), V0DBM
    probe_env = np.where(t < 1e-9, 0.5 - 0.5 * np.cos(np.pi * t / 1e-9), 1.0)
    burst_env = envelope(t, 7e-9, 0.5e-9, 12e-9)
    emf = vp * np.sin(2 * np.pi * fp * t) * probe_env + vb * np.sin(2 * np.pi * fb * t) * burst_env

    # probe at RFOUT with the given gain and a phase of its own; the burst, its second harmonic
    # and two mixing products, all steady over the flat top; an offset that decays after the burst
    g = 10 ** (gain_db(t) / 20)
    vout = g * vp / 2 * np.sin(2 * np.pi * fp * t + 0.7) * probe_env
    vout += burst_env * (1.0 * np.sin(2 * np.pi * fb * t + 0.3) + 0.2 * np.sin(2 * np.pi * 2 * fb * t)
                         + 2e-3 * np.sin(2 * np.pi * (fb - fp) * t) + 2e-3 * np.sin(2 * np.pi * (fb + fp) * t))
    vout += np.where(t > T_END, 0.02 * np.exp(-np.clip(t - T_END, 0, None) / 4e-9), 0.0)

    ic1 = 5e-3 * (1 + ic1_drift * t / 7e-9) + 1e-4 * np.sin(2 * np.pi * fp * t)
    iref = np.full_like(t, 0.5e-3)
    cols = []
    for v in (vout, emf, ic1, iref):
        cols += [t, v]
    np.savetxt(run / "recovery.txt", np.column_stack(cols), fmt="%.12e")
    lines = [f"{k} = {v}" for k, v in SCHEDULE.items()] + ["ic1_ma = 5.00", f"bias_ok = {bias_ok}"]
    (run / "run.log").write_text("\n".join(lines) + "\n" + log_extra)
    return run


def dip_and_exp(g0, depth, tau):
    """Gain g0 before the burst, depth dB under it from its start to its end, then back as
    g0 - depth exp(-(t - t_end) / tau): within 1 dB after tau ln(depth)."""
    def gain(t):
        after = g0 - depth * np.exp(-np.clip(t - T_END, 0, None) / tau)
        return np.where(t < 7e-9, g0, np.where(t < T_END, g0 - depth, after))
    return gain


# -- arithmetic ----------------------------------------------------------------

def test_hann_rejects_the_burst_grid():
    t = np.arange(4 * 192) * DT
    v = (0.01 * np.cos(2 * np.pi * 4e9 * t + 1.1) + 0.3 + 1.0 * np.sin(2 * np.pi * 6e9 * t)
         + 0.2 * np.cos(2 * np.pi * 12e9 * t) + 0.05 * np.sin(2 * np.pi * 2e9 * t)
         + 0.05 * np.sin(2 * np.pi * 10e9 * t) + 0.05 * np.sin(2 * np.pi * 8e9 * t))
    tc, a = recovery_post.sliding_amplitude(t, v, 4e9, 192)
    assert len(tc) == len(t) - 191
    assert tc[0] == pytest.approx(96 * DT)                      # centre of the first window
    assert np.max(np.abs(a - 0.01)) < 1e-9                      # 100 dB under the burst


def test_window_amplitude_on_grid_only():
    t = np.arange(3 * 192) * DT
    v = 0.02 * np.sin(2 * np.pi * 4e9 * t) + np.sin(2 * np.pi * 6e9 * t)
    assert recovery_post.window_amplitude(t, v, 4e9, 0.5e-9, 2.5e-9) == pytest.approx(0.02, abs=1e-12)
    with pytest.raises(rfpost.PostError, match="time grid"):
        recovery_post.window_amplitude(t, v, 4e9, 0.5e-9 + DT / 3, 2.5e-9)


def test_recovery_time_linear_by_hand():
    # 5 dB down from the start (1 ns) to the end (2 ns), then back linearly over 10 ns:
    # 1 dB under the reference 8 ns after the end
    tc = np.arange(0, 30.001, 0.25) * 1e-9
    gain = np.where(tc < 1e-9, 10.0, np.where(tc <= 2e-9, 5.0, np.minimum(10.0, 5.0 + 0.5e9 * (tc - 2e-9))))
    assert recovery_post.recovery_time(tc, gain, 10.0, 1e-9, 2e-9) == pytest.approx(8e-9, abs=1e-15)


def test_recovery_time_counts_an_overshoot():
    # 3 dB above after the end, down to the reference over 6 ns: within 1 dB after 4 ns
    tc = np.arange(0, 30.001, 0.25) * 1e-9
    gain = np.where(tc < 2e-9, 10.0, np.maximum(10.0, 13.0 - 0.5e9 * (tc - 2e-9)))
    assert recovery_post.recovery_time(tc, gain, 10.0, 1e-9, 2e-9) == pytest.approx(4e-9, abs=1e-15)


def test_recovery_time_ends():
    tc = np.arange(0, 30.001, 0.25) * 1e-9
    ref = np.full_like(tc, 10.0)
    assert recovery_post.recovery_time(tc, ref, 10.0, 1e-9, 2e-9) == 0.0          # never out
    assert recovery_post.recovery_time(tc, ref - 0.9, 10.0, 1e-9, 2e-9) == 0.0    # 0.9 dB is within
    down = np.where(tc < 1e-9, 10.0, 8.0)
    assert recovery_post.recovery_time(tc, down, 10.0, 1e-9, 2e-9) is None        # out at the end
    late = np.where((tc > 1e-9) & (tc < 27e-9), 8.0, 10.0)                        # back 3 ns before the end
    assert recovery_post.recovery_time(tc, late, 10.0, 1e-9, 2e-9) is None
    assert recovery_post.recovery_time(tc, late, 10.0, 1e-9, 2e-9, hold_s=2e-9) == pytest.approx(
        24.875e-9, abs=1e-15)                                                     # crossing between readings
    early = np.where((tc > 1e-9) & (tc < 1.9e-9), 8.0, 10.0)                      # back before the end
    assert recovery_post.recovery_time(tc, early, 10.0, 1e-9, 2e-9) == 0.0


# -- the post on synthetic records ---------------------------------------------

@pytest.mark.parametrize("depth, tau", [(6.0, 3e-9), (12.0, 5e-9), (3.0, 1.5e-9)])
def test_post_reads_a_known_recovery(tmp_path, depth, tau):
    run = write_case(tmp_path, dip_and_exp(12.0, depth, tau))
    r = run_post(run)
    assert r.returncode == 0, r.stderr
    out = printed(r.stdout)
    assert list(out) == NAMES
    want = tau * math.log(depth) * 1e9
    assert out["recovery_ns"] == pytest.approx(want, abs=0.025)  # the window's smoothing, rounding up
    assert out["gain_probe_db"] == pytest.approx(12.0, abs=0.005)
    assert out["dip_db"] == pytest.approx(depth, abs=0.02)
    assert out["probe_dbm"] == pytest.approx(-40.0, abs=0.005)
    assert out["burst_dbm"] == pytest.approx(0.0, abs=0.005)


def test_post_fails_the_row_when_it_never_recovers(tmp_path):
    run = write_case(tmp_path, lambda t: np.where(t < 7e-9, 12.0, 9.0))
    r = run_post(run)
    assert r.returncode == 0, r.stderr
    out = printed(r.stdout)
    assert out["recovery_ns"] == pytest.approx((T_STOP - T_END) * 1e9, abs=0.01)  # the record's length
    assert out["recovery_ns"] > recovery_post.LIMIT_NS
    assert "not back" in r.stderr


def test_post_fails_the_row_when_back_too_late_to_show(tmp_path):
    # back at 23 ns after the end, 2.75 ns before the record's last reading: not shown to hold
    run = write_case(tmp_path, lambda t: np.where((t > 7e-9) & (t < T_END + 23e-9), 9.0, 12.0))
    out = printed(run_post(run).stdout)
    assert out["recovery_ns"] > recovery_post.LIMIT_NS


# -- a post that can't read its record fails ------------------------------------

def _drop(run, name):
    log = run / "run.log"
    log.write_text("".join(x + "\n" for x in log.read_text().splitlines() if not x.startswith(name)))


FAILS = [
    ("recovery.txt missing", lambda run: (run / "recovery.txt").unlink(), "missing"),
    ("run.log missing", lambda run: (run / "run.log").unlink(), "missing"),
    ("empty record", lambda run: (run / "recovery.txt").write_text(""), "empty"),
    ("text in the record", lambda run: (run / "recovery.txt").write_text("time v\nx y\n"), "numbers"),
    ("schedule line gone", lambda run: _drop(run, "rec_ton_ns"), "rec_ton_ns"),
    ("bias check failed", lambda run: _drop(run, "bias_ok"), "bias_ok"),
]


@pytest.mark.parametrize("what, spoil, why", FAILS, ids=[f[0] for f in FAILS])
def test_post_fails(tmp_path, what, spoil, why):
    run = write_case(tmp_path, dip_and_exp(12.0, 6.0, 3e-9))
    spoil(run)
    r = run_post(run)
    assert r.returncode != 0 and r.stdout == ""
    assert why in r.stderr


@pytest.mark.parametrize("kwargs, why", [
    ({"bias_ok": 0}, "bias check"),
    ({"t_stop": 30e-9}, "too short"),                              # 17.75 ns after the burst
    ({"ic1_drift": 0.01}, "settled"),                              # Q1's current creeps 1 %
    ({"log_extra": "rec_toff_ns = 11\n"}, "schedule"),             # the log against the EMF
    ({"log_extra": "rec_window_ns = 0.5\n"}, "bin"),               # burst one bin off the probe
])
def test_post_refuses(tmp_path, kwargs, why):
    run = write_case(tmp_path, dip_and_exp(12.0, 6.0, 3e-9), **kwargs)
    r = run_post(run)
    assert r.returncode != 0 and r.stdout == ""
    assert why in r.stderr


def test_post_fails_without_signoff_dir(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    r = subprocess.run([sys.executable, str(BENCHES / "recovery_post.py")], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode != 0 and r.stdout == "" and "SIGNOFF_DIR" in r.stderr


# -- the deck and the post agree ------------------------------------------------

def test_deck_schedule():
    """The schedule the deck echoes is the one its source plays, and the one written here."""
    deck = (BENCHES / "recovery.sp").read_text()
    echoed = {m[1]: float(m[2]) for m in re.finditer(r'^echo "(rec_\w+) = (\S+)"$', deck, re.M)}
    assert echoed == SCHEDULE
    params = {m[1]: m[2] for m in re.finditer(r"(\w+)=(\S+)", " ".join(
        x for x in deck.splitlines() if x.startswith(".param")))}
    scale = {"n": 1e-9, "": 1}
    for name, key, unit in (("fp", "rec_fp_ghz", 1e9), ("fb", "rec_fb_ghz", 1e9), ("tp", "rec_tp_ns", 1e-9),
                            ("ton", "rec_ton_ns", 1e-9), ("tr", "rec_tr_ns", 1e-9), ("toff", "rec_toff_ns", 1e-9)):
        m = re.fullmatch(r"([\d.e+-]+)(n?)", params[name])
        assert float(m[1]) * scale[m[2]] == pytest.approx(SCHEDULE[key] * unit), name
    # the deck's 0.625 ps step divides the 1 ns window, and the record is as long as written here
    m = re.search(r"^tran (\S+)p (\S+)n 0 (\S+)p$", deck, re.M)
    step = float(m[1]) * 1e-12
    assert step == pytest.approx(0.625e-12) and float(m[2]) * 1e-9 == pytest.approx(T_STOP)
    assert (1e-9 / step) == pytest.approx(round(1e-9 / step))


def test_plot(tmp_path):
    run = write_case(tmp_path, dip_and_exp(12.0, 6.0, 3e-9))
    r = subprocess.run([sys.executable, str(BENCHES / "plot.py"), "recovery", str(run),
                        str(tmp_path / "out"), "--label", "synthetic case"],
                       cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    out = tmp_path / "out" / "fig_recovery.png"
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and out.stat().st_size < 100_000
