# ----------------------------------------------------------------------------
# test_strong.py  the train-recovery and blocker posts against synthetic records
# ----------------------------------------------------------------------------
# Each record is written here on a grid of whole probe and window cycles, with
# the decks' schedules: a probe whose gain is known at every instant, and the
# strong signal (a monocycle train, or a CW blocker with its harmonic) at
# RFOUT beside it, so the post must reject the strong signal to read the gain.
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
from test_rfpost import printed  # noqa: E402  the posts' 'name = value' reader, shared

V0DBM = math.sqrt(8 * 50 * 1e-3)        # EMF for 0 dBm available

# benches/train_recovery.sp's schedule; test_deck_schedules holds the two equal
TRAIN = {"rec_fp_ghz": 4, "rec_tp_ns": 1, "train_first_ns": 7, "train_period_ns": 5, "train_pulses": 4,
         "rec_window_ns": 1}
# benches/blocker.sp's schedule
BLOCKER = {"blk_fp_ghz": 6, "blk_fb_ghz": 3.5, "blk_ton_ns": 5, "blk_window_ns": 2, "blk_read_from_ns": 30,
           "blk_read_to_ns": 40}


def run_post(name, run_dir):
    env = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run([sys.executable, str(BENCHES / name)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def write_run(run, txt, t, columns, schedule, bias_ok=1):
    run.mkdir(parents=True, exist_ok=True)
    data = np.column_stack([np.column_stack([t, c]) for c in columns])
    np.savetxt(run / txt, data, fmt="%.12e")
    log = "".join(f"{k} = {v}\n" for k, v in schedule.items())
    (run / "run.log").write_text(f"Circuit: synthetic\n{log}bias_ok = {bias_ok}\n")
    return run


def mono(t, t0, vpk, f_centre=6e9):
    tau = 1 / (2 * np.pi * f_centre)
    x = (t - t0) / tau
    return vpk * x * np.exp(0.5 - x * x / 2)


# -- train_recovery ---------------------------------------------------------------

def train_case(tmp_path, gain_db, t_stop=48e-9, train_dbm=0.0):
    dt = 1 / (4e9 * 64)                                 # 64 points a probe cycle, 256 a window
    t = np.arange(int(round(t_stop / dt)) + 1) * dt
    vp, vpk = V0DBM * 1e-2, V0DBM * 10 ** (train_dbm / 20)
    probe_env = np.where(t < 1e-9, 0.5 - 0.5 * np.cos(np.pi * t / 1e-9), 1.0)
    probe = vp * np.sin(2 * np.pi * 4e9 * t) * probe_env
    train = sum(mono(t, (7 + 5 * k) * 1e-9, vpk) for k in range(4))
    g = 10 ** (gain_db(t) / 20)
    vout = 0.5 * g * vp * np.sin(2 * np.pi * 4e9 * t + 0.7) * probe_env + 0.3 * train
    ic1, iref = np.full_like(t, 5e-3), np.full_like(t, 0.5e-3)
    return write_run(tmp_path / "run", "train_recovery.txt", t, [vout, probe + train, ic1, iref], TRAIN)


def after_last(g0, depth, tau, t_last=22e-9):
    return lambda t: np.where(t < t_last, g0, g0 - depth * np.exp(-np.clip(t - t_last, 0, None) / tau))


@pytest.mark.parametrize("depth, tau", [(6.0, 3e-9), (3.0, 1.5e-9)])
def test_train_post_reads_a_known_recovery(tmp_path, depth, tau):
    r = run_post("train_recovery_post.py", train_case(tmp_path, after_last(12.0, depth, tau)))
    assert r.returncode == 0, r.stderr
    out = printed(r.stdout)
    assert list(out) == ["train_recovery_ns", "gain_probe_db", "probe_dbm", "train_peak_dbm"]
    half = 6.0 / (2 * np.pi * 6e9)                      # the post counts from the last pulse's end
    want = (tau * math.log(depth) - half) * 1e9
    assert out["train_recovery_ns"] == pytest.approx(want, abs=0.05)
    assert out["gain_probe_db"] == pytest.approx(12.0, abs=0.01)
    assert out["probe_dbm"] == pytest.approx(-40.0, abs=0.01)
    # the EMF's peak near the first pulse holds the probe too (-40 dBm adds up to 0.09 dB)
    assert 0.0 <= out["train_peak_dbm"] <= 0.09


def test_train_post_says_when_it_never_recovers(tmp_path):
    r = run_post("train_recovery_post.py", train_case(tmp_path, lambda t: np.where(t < 22e-9, 12.0, 9.0)))
    assert r.returncode == 0, r.stderr
    assert printed(r.stdout)["train_recovery_ns"] > recovery_post.LIMIT_NS
    assert "not back" in r.stderr


def test_train_post_refuses_a_short_record(tmp_path):
    r = run_post("train_recovery_post.py", train_case(tmp_path, after_last(12.0, 6.0, 3e-9), t_stop=40e-9))
    assert r.returncode != 0
    assert "too short" in r.stderr + r.stdout


def test_train_post_refuses_a_failed_bias(tmp_path):
    run = train_case(tmp_path, after_last(12.0, 6.0, 3e-9))
    (run / "run.log").write_text((run / "run.log").read_text().replace("bias_ok = 1", "bias_ok = 0"))
    r = run_post("train_recovery_post.py", run)
    assert r.returncode != 0
    assert "bias" in r.stderr + r.stdout


# -- blocker ----------------------------------------------------------------------

def blocker_case(tmp_path, g0, g1, blk_dbm=-20.0, drop=0.1):
    dt = 1 / (6e9 * 32)                                 # 32 points a probe cycle, whole cycles of both a window
    t = np.arange(int(round(40e-9 / dt)) + 1) * dt
    vp, vb = V0DBM * 1e-2, V0DBM * 10 ** (blk_dbm / 20)
    probe_env = np.where(t < 1e-9, 0.5 - 0.5 * np.cos(np.pi * t / 1e-9), 1.0)
    rise = np.clip((t - 5e-9) / 0.5e-9, 0, 1)
    blk_env = np.where(t < 5e-9, 0.0, 0.5 - 0.5 * np.cos(np.pi * rise))
    probe = vp * np.sin(2 * np.pi * 6e9 * t) * probe_env
    blocker = vb * np.sin(2 * np.pi * 3.5e9 * (t - 5e-9)) * blk_env
    # the gain steps from g0 to g1 over 10 ns once the blocker is on
    g = 10 ** (np.where(t < 5e-9, g0, g1 + (g0 - g1) * np.exp(-np.clip(t - 5e-9, 0, None) / 2e-9)) / 20)
    vout = 0.5 * g * vp * np.sin(2 * np.pi * 6e9 * t + 0.3) * probe_env + 2 * blocker + 0.2 * blocker**2
    ic1 = np.where(t < 5e-9, 5e-3, 5e-3 * (1 - drop))
    return write_run(tmp_path / "run", "blocker.txt", t, [vout, probe + blocker, ic1, np.full_like(t, 0.5e-3)],
                     BLOCKER)


def test_blocker_post_reads_a_known_desense(tmp_path):
    r = run_post("blocker_post.py", blocker_case(tmp_path, 12.0, 10.5))
    assert r.returncode == 0, r.stderr
    out = printed(r.stdout)
    assert out["gain_db"] == pytest.approx(12.0, abs=0.01)
    assert out["gain_blocked_db"] == pytest.approx(10.5, abs=0.01)
    assert out["desense_db"] == pytest.approx(1.5, abs=0.02)
    assert out["blocker_dbm"] == pytest.approx(-20.0, abs=0.01)
    assert out["ic1_drop_pct"] == pytest.approx(10.0, abs=0.2)


def test_blocker_post_refuses_a_failed_bias(tmp_path):
    run = blocker_case(tmp_path, 12.0, 11.0)
    (run / "run.log").write_text((run / "run.log").read_text().replace("bias_ok = 1", "bias_ok = 0"))
    r = run_post("blocker_post.py", run)
    assert r.returncode != 0


# -- the decks' schedules ---------------------------------------------------------

@pytest.mark.parametrize("deck, schedule", [("train_recovery.sp", TRAIN), ("blocker.sp", BLOCKER)])
def test_deck_schedules(deck, schedule):
    text = (BENCHES / deck).read_text()
    said = {m.group(1): float(m.group(2)) for m in re.finditer(r'echo "(\w+) = ([-0-9.e]+)"', text)}
    for key, value in schedule.items():
        assert said.get(key) == pytest.approx(value), key
