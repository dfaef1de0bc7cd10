# ----------------------------------------------------------------------------
# test_rfpost.py  bench figures against hand-computed cases
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(BENCHES))
import rfpost  # noqa: E402

NUMBER = r"-?\d+\.\d+"


def expected(case):
    """{name: value} from the case's '# expect name = value' lines.

    Each case derives its expected values by hand in its '#' header."""
    text = (CASES / case).read_text()
    return {m[1]: float(m[2]) for m in re.finditer(r"^# expect (\w+) = (\S+)$", text, re.M)}


def run_post(script, run_dir, env_dir=True):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if env_dir:
        env["SIGNOFF_DIR"] = str(run_dir)
    return subprocess.run([sys.executable, str(BENCHES / script)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def printed(stdout):
    """{name: value} of a post's output; every line must be 'name = number', rounded, no banner."""
    out = {}
    for line in stdout.splitlines():
        m = re.fullmatch(rf"([a-z0-9_]+) = ({NUMBER})", line)
        assert m, f"not a 'name = value' line: {line!r}"
        out[m[1]] = float(m[2])
    return out


def case_dir(tmp_path, files):
    """A run folder holding case files under the names the decks give them."""
    for case, name in files.items():
        shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


SPARAMS = {"sparams_band.txt": "sparams.txt"}
NOISE = {"noise_band.txt": "noise.txt"}
P1DB = {"p1db_amp.txt": "p1db.txt", "p1db_amp.log": "run.log"}


# -- dB and printing ---------------------------------------------------------

def test_db_conversions():
    assert rfpost.db20(10.0) == pytest.approx(20.0)
    assert rfpost.db20(-0.5) == pytest.approx(-6.0206, abs=1e-4)       # |x|: 20 log10 0.5
    assert rfpost.db20(1j) == pytest.approx(0.0)
    assert rfpost.db10(2.0) == pytest.approx(3.0103, abs=1e-4)
    assert rfpost.w_to_dbm(1e-3) == pytest.approx(0.0)
    assert rfpost.w_to_dbm(1.0) == pytest.approx(30.0)
    assert rfpost.dbm_to_w(-30.0) == pytest.approx(1e-6)
    assert rfpost.dbm_to_w(rfpost.w_to_dbm(3.7e-5)) == pytest.approx(3.7e-5)
    # 0.1 V peak across 50 ohm: 0.1^2 / (2 * 50) = 1e-4 W = -10 dBm
    assert rfpost.vpeak_to_dbm(0.1) == pytest.approx(-10.0)


def test_format_rounds_toward_the_failing_side():
    f = rfpost.format_figure
    assert f("mu_min", 0.9996) == "mu_min = 0.999"              # held to a min: down
    assert f("peak_s21_db", 8.996) == "peak_s21_db = 8.99"
    assert f("peak_s21_db", 9.0) == "peak_s21_db = 9.00"        # an exact value stays
    assert f("flat_db", 3.001) == "flat_db = 3.01"              # held to a max: up
    assert f("s11_max_db", -8.004) == "s11_max_db = -8.00"
    assert f("vce_max_v", 1.15) == "vce_max_v = 1.150"
    assert f("f_peak_ghz", 6.12345) == "f_peak_ghz = 6.123"     # no limit: nearest
    assert f("gain_6g_db", -0.001) == "gain_6g_db = 0.00"       # no negative zero
    with pytest.raises(rfpost.PostError):
        f("nf_max_db", float("nan"))


# -- reading -----------------------------------------------------------------

def test_read_table_skips_a_names_line(tmp_path):
    p = tmp_path / "x.txt"
    p.write_text("time v(a) time v(b)\n0 1 0 2\n1 3 1 4\n")
    t, (a, b) = rfpost.read_wrdata_real(p, 2)
    assert list(t) == [0, 1] and list(a) == [1, 3] and list(b) == [2, 4]


@pytest.mark.parametrize("text, why", [
    ("", "empty"),
    ("0 1 0 2\n1 nan 1 4\n", "NaN"),
    ("0 1 0 2\n1 -nan 1 4\n", "NaN"),
    ("0 1 0 2\n1 3 1\n", "columns"),
    ("0 1 0 2\n1 3 2 4\n", "scale"),
    ("0 1 0 2\n0 3 0 4\n", "increasing"),
])
def test_read_table_refuses(tmp_path, text, why):
    p = tmp_path / "x.txt"
    p.write_text(text)
    with pytest.raises(rfpost.PostError, match=why):
        rfpost.read_wrdata_real(p, 2)


def test_read_log_values(tmp_path):
    p = tmp_path / "run.log"
    p.write_text("Circuit: x\nNote: y\na_v = 1.5\nb_db        =  -3.000000e+00\n"
                 "c = nan\nd = 2 at= 3e-9\na_v = 2.5\n")
    v = rfpost.read_log_values(p, required=("a_v", "b_db", "d"))
    assert v["a_v"] == 2.5 and v["b_db"] == -3.0 and v["d"] == 2.0     # last a_v wins
    with pytest.raises(rfpost.PostError, match="no line for e"):
        rfpost.read_log_values(p, required=("e",))
    with pytest.raises(rfpost.PostError, match="finite"):
        rfpost.read_log_values(p, required=("c",))
    with pytest.raises(rfpost.PostError, match="finite"):
        rfpost.read_log_values(p, optional=("c",))
    with pytest.raises(rfpost.PostError, match="missing"):
        rfpost.read_log_values(tmp_path / "none.log")


# -- grids -------------------------------------------------------------------

def test_band_edges_interpolated():
    f = np.array([1.0, 3.0, 4.0, 6.0, 8.0, 9.0]) * 1e9
    y = np.array([0.0, 7.0, 10.0, 11.0, 9.0, 13.0])
    fb, yb = rfpost.band(f, y, 3.5e9, 8.5e9)
    assert list(fb / 1e9) == [3.5, 4.0, 6.0, 8.0, 8.5]
    assert list(yb) == pytest.approx([8.5, 10.0, 11.0, 9.0, 11.0])
    fb, yb = rfpost.band(f, y, 3.0e9, 8.0e9)                          # edges on grid points
    assert list(fb / 1e9) == [3.0, 4.0, 6.0, 8.0] and list(yb) == [7.0, 10.0, 11.0, 9.0]


def test_band_short_sweep():
    # 100 points a decade from 3.5 GHz ends at 8.3959 GHz, 1.2 % short and within a step
    f = 3.5e9 * 10 ** (np.arange(39) / 100)
    fb, yb = rfpost.band(f, 2 * f / 1e9, 3.5e9, 8.5e9)
    assert fb[-1] == 8.5e9 and yb[-1] == pytest.approx(17.0)            # y linear in f: exact

    # 10 points a decade: 6.98 GHz
    f = 3.5e9 * 10 ** (np.arange(4) / 10)
    with pytest.raises(rfpost.PostError, match="does not reach 8.5 GHz"):
        rfpost.band(f, f, 3.5e9, 8.5e9)
    with pytest.raises(rfpost.PostError, match="does not reach 30 GHz"):
        rfpost.check_span(np.linspace(0.1e9, 25e9, 100), 0.1e9, 30e9)


# -- S-parameters ------------------------------------------------------------

def test_sparams_figures_by_hand():
    want = expected("sparams_band.txt")
    figs = rfpost.sparams_figures(rfpost.read_sparams(CASES / "sparams_band.txt"))
    for name, value in want.items():
        assert figs[name] == pytest.approx(value, abs=1e-6), name


def _unilateral(f_ghz, s21_db, s22_mag):
    """S12 near 0 and S11 = 0.1, so mu = 1 / |S22| within 1e-7."""
    n = len(f_ghz)
    s = np.zeros((n, 2, 2), complex)
    s[:, 0, 0] = 0.1
    s[:, 0, 1] = 1e-9
    s[:, 1, 0] = 10 ** (np.asarray(s21_db) / 20)
    s[:, 1, 1] = s22_mag
    return skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(f_ghz) * 1e9, unit="hz"), s=s, z0=50)


def test_span_end_interpolated_and_nothing_past_it():
    # 30 GHz lies midway between 29.5 and 30.5 GHz: S21 (10 + 20) / 2 = 15 dB there, above the 12 dB
    # in band; mu = 1/|S22| goes 1.25 -> 1/0.95 = 1.0526, so 1.1513 at 30 GHz; 31 GHz's dip is outside.
    f = [0.1, 1, 3, 4, 6, 8, 9, 20, 29.5, 30.5, 31]
    s21 = [-30, -20, 5, 10, 12, 10, 9, 5, 10, 20, 30]
    s22 = [0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.8, 0.95, 0.999]
    figs = rfpost.sparams_figures(_unilateral(f, s21, s22))
    assert figs["peak_s21_db"] == pytest.approx(15.0, abs=1e-9)
    assert figs["f_peak_ghz"] == pytest.approx(30.0)
    assert figs["mu_min"] == pytest.approx((1.25 + 1 / 0.95) / 2, abs=1e-6)
    assert figs["f_mu_min_ghz"] == pytest.approx(30.0)


def test_span_start_point_counts():
    # mu lowest at 0.1 GHz (1/0.9), the span's first point
    f = [0.1, 1, 3, 4, 6, 8, 9, 29.5, 30.5]
    figs = rfpost.sparams_figures(_unilateral(f, [0, 1, 5, 10, 12, 10, 9, 0, 0], [0.9] + [0.5] * 8))
    assert figs["mu_min"] == pytest.approx(1 / 0.9, abs=1e-6)
    assert figs["f_mu_min_ghz"] == pytest.approx(0.1)


def test_sparams_post_prints_and_writes_touchstone(tmp_path):
    run = case_dir(tmp_path, SPARAMS)
    r = run_post("sparams_post.py", run)
    assert r.returncode == 0, r.stderr
    out = printed(r.stdout)
    assert list(out) == ["peak_s21_db", "f_peak_ghz", "flat_db", "s11_max_db", "s22_max_db",
                         "rej_1g8_db", "mu_min", "f_mu_min_ghz"]
    for name, value in expected("sparams_band.txt").items():
        assert out[name] == pytest.approx(value, abs=1e-9), name        # exact in dB to 0.01
    ntwk = skrf.Network(str(run / "ouruwb.s2p"))
    case = rfpost.read_sparams(CASES / "sparams_band.txt")
    assert np.allclose(ntwk.f, case.f) and np.allclose(ntwk.s, case.s, atol=1e-12)
    assert np.allclose(ntwk.z0, 50.0)


def test_mu_by_hand_and_k_crosschecked():
    want = expected("sparams_mu.txt")
    ntwk = rfpost.read_sparams(CASES / "sparams_mu.txt")
    at5 = np.isclose(ntwk.f, 5e9)
    mu_s, mu_l, k = rfpost.mu(ntwk, "source"), rfpost.mu(ntwk, "load"), ntwk.stability
    assert mu_l[at5] == pytest.approx(want["mu_min"], abs=1e-9)          # printed mu, load plane
    assert mu_s[at5] == pytest.approx(want["mu_source_min"], abs=1e-9)
    assert k[at5] == pytest.approx(want["k_min"], abs=1e-9)             # skrf's K
    assert mu_s[~at5] == pytest.approx(want["mu_other"], abs=1e-9)
    assert mu_l[~at5] == pytest.approx(want["mu_other"], abs=1e-9)
    assert k[~at5] == pytest.approx(want["k_other"], abs=1e-9)
    s = ntwk.s                                                          # K, textbook formula
    d = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    k_book = ((1 - abs(s[:, 0, 0]) ** 2 - abs(s[:, 1, 1]) ** 2 + abs(d) ** 2)
              / (2 * abs(s[:, 0, 1] * s[:, 1, 0])))
    assert np.allclose(k, k_book)
    with pytest.raises(ValueError):
        rfpost.mu(ntwk, "input")


def _random_networks(n=400, seed=7):
    rng = np.random.default_rng(seed)
    s = np.empty((n, 2, 2), complex)
    s[:, 0, 0] = 0.9 * rng.random(n) * np.exp(2j * np.pi * rng.random(n))
    s[:, 1, 1] = 0.9 * rng.random(n) * np.exp(2j * np.pi * rng.random(n))
    s[:, 1, 0] = 4.0 * rng.random(n) * np.exp(2j * np.pi * rng.random(n))
    s[:, 0, 1] = 0.3 * rng.random(n) * np.exp(2j * np.pi * rng.random(n))
    return skrf.Network(frequency=skrf.Frequency.from_f(1e9 + 1e6 * np.arange(n), unit="hz"),
                        s=s, z0=50)


def test_mu_agrees_with_k_on_stability():
    """Edwards-Sinsky: mu > 1 (either side) iff K > 1 and |D| < 1."""
    ntwk = _random_networks()
    s = ntwk.s
    d = abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    stable = (ntwk.stability > 1) & (d < 1)
    assert 20 < stable.sum() < len(stable) - 20                        # both kinds present
    assert np.array_equal(rfpost.mu(ntwk, "source") > 1, stable)
    assert np.array_equal(rfpost.mu(ntwk, "load") > 1, stable)


def test_mu_sides_are_distances_to_unstable_terminations():
    """mu is the distance to the nearest load with |Gin| = 1, and mu' to the nearest source
    with |Gout| = 1, in the reflection plane."""
    # brute force, polar grid
    s11, s12, s21, s22 = 0.3 + 0.4j, 0.2 - 0.1j, 2.0 + 1.0j, 0.5 - 0.2j
    s = np.array([[[s11, s12], [s21, s22]]])
    ntwk = skrf.Network(frequency=skrf.Frequency.from_f([1e9], unit="hz"), s=s, z0=50)
    g = np.linspace(0, 2, 2001)[:, None] * np.exp(1j * np.linspace(0, 2 * np.pi, 1441))[None, :]
    gin = s11 + s12 * s21 * g / (1 - s22 * g)
    gout = s22 + s12 * s21 * g / (1 - s11 * g)
    assert rfpost.mu(ntwk, "load")[0] == pytest.approx(abs(g)[abs(gin) >= 1].min(), abs=2e-3)
    assert rfpost.mu(ntwk, "source")[0] == pytest.approx(abs(g)[abs(gout) >= 1].min(), abs=2e-3)


# -- noise -------------------------------------------------------------------

def test_noise_constants():
    assert rfpost.K_BOLTZMANN == 1.380649e-23
    assert (rfpost.T0_K, rfpost.RS_OHM) == (290.0, 50.0)
    # added noise inoise^2 = 4 k T0 Rs (noiseless source) gives F = 2 exactly, 3.0103 dB
    inoise = np.sqrt(4 * 1.380649e-23 * 290 * 50)
    assert rfpost.db10(rfpost.noise_factor(inoise)) == pytest.approx(3.0103, abs=1e-4)


@pytest.mark.parametrize("case", ["noise_3db.txt", "noise_band.txt"])
def test_noise_figures_by_hand(case):
    want = expected(case)
    f, inoise = rfpost.read_noise(CASES / case)
    figs = rfpost.noise_figures(f, inoise)
    for name in ("nf_max_db", "nf_min_db", "f_nf_max_ghz"):
        if name in want:
            assert figs[name] == pytest.approx(want[name], abs=1e-6), name
    if "nf_8g5_db" in want:
        fb, nf = rfpost.band(f, rfpost.db10(rfpost.noise_factor(inoise)), 3.5e9, 8.5e9)
        assert fb[-1] == 8.5e9 and nf[-1] == pytest.approx(want["nf_8g5_db"], abs=1e-6)


def test_noise_post(tmp_path):
    r = run_post("noise_post.py", case_dir(tmp_path, NOISE))
    assert r.returncode == 0, r.stderr
    out = printed(r.stdout)
    assert list(out) == ["nf_max_db", "nf_min_db", "f_nf_max_ghz"]
    assert out["nf_max_db"] == 6.03          # 6.0206 rounded up
    assert out["nf_min_db"] == 3.01
    assert out["f_nf_max_ghz"] == 5.0


# -- equaliser ---------------------------------------------------------------

def test_equaliser_post_gives_the_share_by_hand(tmp_path):
    f = np.linspace(3e9, 9e9, 121)
    through = 0.9 * np.exp(-2j * np.pi * f * 80e-12)              # 80 ps, 0.915 dB down
    before = np.exp(-2j * np.pi * f * 20e-12)                      # 20 ps, lossless
    reflection = np.full_like(f, 0.05, dtype=complex)              # -26.02 dB
    columns = []
    for v in (through, before, reflection):
        columns += [f, v.real, v.imag]                             # wrdata: scale, real, imaginary
    np.savetxt(tmp_path / "equaliser.txt", np.column_stack(columns))
    r = run_post("equaliser_post.py", tmp_path)
    assert r.returncode == 0, r.stderr
    out = printed(r.stdout)
    for tag in ("3g5", "6g", "8g5"):
        assert out[f"eq_gd_{tag}_ps"] == 60.0
        assert out[f"eq_loss_{tag}_db"] == 0.92
    assert out["eq_s11_max_db"] == -26.02


# -- P1dB --------------------------------------------------------------------

def test_tone_amplitude_rejects_harmonics_and_dc():
    f, dt = 6e9, 1 / 48e9                                   # 8 samples/cycle, 3 cycles
    t0 = 5e-9
    t = t0 + np.arange(24) * dt
    v = 0.3 + 0.25 * np.cos(2 * np.pi * f * t + 1.0) + 0.1 * np.cos(2 * np.pi * 3 * f * t)
    assert rfpost.tone_amplitude(v, t0, dt, f) == pytest.approx(0.25, abs=1e-12)


def test_compression_point_interpolates():
    pavs = np.array([-20.0, -18, -16, -14, -12, -10])
    g0, ip = rfpost.compression_point(pavs, np.array([10, 10.2, 9.8, 9.6, 8.8, 7.5]))
    assert g0 == pytest.approx(10.0)
    assert ip == pytest.approx(-14 + 2 * 0.6 / 0.8)          # 9 dB crossed, 9.6 to 8.8
    assert rfpost.compression_point(pavs, np.full(6, 10.0)) == (10.0, None)


def test_p1db_case_by_hand():
    want = expected("p1db_amp.txt")
    log = rfpost.read_log_values(CASES / "p1db_amp.log", required=rfpost.P1DB_SCHEDULE)
    t, (vout, *vces) = rfpost.read_wrdata_real(CASES / "p1db_amp.txt", 6)
    pavs, pout = rfpost.p1db_steps(t, vout, log)
    assert list(pavs) == [-20, -18, -16, -14, -12, -10]
    assert list(pout - pavs) == pytest.approx([10, 10, 10, 9.6, 8.8, 7.5], abs=1e-4)
    g0, ip = rfpost.compression_point(pavs, pout - pavs)
    assert g0 == pytest.approx(want["gain_6g_db"], abs=1e-4)
    assert ip == pytest.approx(want["ip1db_dbm"], abs=1e-3)
    assert rfpost.vce_peak(t, vces, pavs, ip, log) == pytest.approx(1.25, abs=1e-6)


def test_p1db_step_ends():
    sched = {"p1db_tstep_ns": 30, "p1db_tmeas_ns": 3}
    assert rfpost.p1db_step_ends(sched, 5) * 1e9 == pytest.approx([30, 60, 90, 120, 150])
    sched |= {"p1db_nshort": 2, "p1db_tshort_ns": 15}          # steps 3 and 4 short
    assert rfpost.p1db_step_ends(sched, 6) * 1e9 == pytest.approx([30, 60, 90, 105, 120, 150])
    with pytest.raises(rfpost.PostError, match="p1db_tshort_ns"):
        rfpost.p1db_step_ends({"p1db_tstep_ns": 30, "p1db_tmeas_ns": 3, "p1db_nshort": 2}, 6)
    with pytest.raises(rfpost.PostError, match="p1db_tmeas_ns"):
        rfpost.p1db_step_ends(sched | {"p1db_tshort_ns": 2}, 6)


def test_p1db_short_steps_by_hand():
    # The case's gains on a schedule whose steps 3 and 4 last 0.5 ns instead of 0.75 ns: each
    # window is the last 0.5 ns of its step, after 0.25 ns (or none) of a wrong level that must
    # not count, and VCE is read up to the end of step 4 (3.25 ns), not 3.75 ns.
    sched = {"p1db_pstart_dbm": -20, "p1db_pstep_db": 2, "p1db_nsteps": 6, "p1db_tstep_ns": 0.75,
             "p1db_tmeas_ns": 0.5, "p1db_f_ghz": 6, "p1db_nshort": 2, "p1db_tshort_ns": 0.5}
    ends = rfpost.p1db_step_ends(sched, 6)
    dt, w = 1e-9 / 96, 2 * np.pi * 6e9
    t = np.arange(int(round(ends[-1] / dt)) + 1) * dt
    gains = np.array([10, 10, 10, 9.6, 8.8, 7.5])
    amps = np.sqrt(2 * 50 * rfpost.dbm_to_w(-20 + 2 * np.arange(6) + gains))
    k = np.minimum(np.searchsorted(ends, t + 1e-15, side="right"), 5)   # step of each point
    amp = np.where(t < ends[k] - 0.5e-9 - 1e-15, 1.3, 1.0) * amps[k]
    vout = 0.05 + amp * np.cos(w * t + 0.3)
    vce = np.where(k <= 4, 1.0 + 0.05 * k, 1.4)
    pavs, pout = rfpost.p1db_steps(t, vout, sched)
    assert list(pout - pavs) == pytest.approx(list(gains), abs=1e-4)
    g0, ip = rfpost.compression_point(pavs, pout - pavs)
    assert ip == pytest.approx(-12.5, abs=1e-3)
    assert rfpost.vce_peak(t, [vce], pavs, ip, sched) == pytest.approx(1.2)


def test_p1db_post(tmp_path):
    r = run_post("p1db_post.py", case_dir(tmp_path, P1DB))
    assert r.returncode == 0, r.stderr
    out = printed(r.stdout)
    assert list(out) == ["ip1db_dbm", "gain_6g_db", "vce_max_v"]
    want = expected("p1db_amp.txt")
    for name, value in want.items():
        assert out[name] == pytest.approx(value, abs=1e-9), name


def _edit_log(run, drop=(), add=""):
    log = run / "run.log"
    lines = [x for x in log.read_text().splitlines() if not any(x.startswith(d) for d in drop)]
    log.write_text("\n".join(lines) + "\n" + add)


def test_p1db_post_dc_figure(tmp_path):
    run = case_dir(tmp_path, P1DB)
    _edit_log(run, drop=("vce_dc_max_v",))
    r = run_post("p1db_post.py", run)
    assert r.returncode == 1 and r.stdout == ""                         # DC point required
    assert "vce_dc_max_v" in r.stderr
    _edit_log(run, add="vce_dc_max_v = 1.4\n")                         # DC above the signal peaks
    r = run_post("p1db_post.py", run)
    assert r.returncode == 0 and printed(r.stdout)["vce_max_v"] == 1.4


def test_p1db_post_fails_without_compression(tmp_path):
    run = case_dir(tmp_path, P1DB)
    _edit_log(run, drop=("p1db_nsteps",), add="p1db_nsteps = 4\n")    # gain ends at 9.6 dB
    r = run_post("p1db_post.py", run)
    assert r.returncode != 0
    assert "compression" in r.stderr
    assert list(printed(r.stdout)) == ["gain_6g_db"]


# -- failing posts -----------------------------------------------------------

def _nan(path):
    lines = path.read_text().splitlines()
    i = next(i for i, x in enumerate(lines) if x and not x.startswith("#"))
    cols = lines[i].split()
    cols[1] = "nan"
    lines[i] = " ".join(cols)
    path.write_text("\n".join(lines) + "\n")


FAILS = [
    ("sparams_post.py", SPARAMS, "sparams.txt", "missing"),
    ("sparams_post.py", SPARAMS, "sparams.txt", "nan"),
    ("sparams_post.py", SPARAMS, "sparams.txt", "empty"),
    ("noise_post.py", NOISE, "noise.txt", "missing"),
    ("noise_post.py", NOISE, "noise.txt", "nan"),
    ("noise_post.py", NOISE, "noise.txt", "empty"),
    ("p1db_post.py", P1DB, "p1db.txt", "missing"),
    ("p1db_post.py", P1DB, "p1db.txt", "nan"),
    ("p1db_post.py", P1DB, "p1db.txt", "empty"),
    ("p1db_post.py", P1DB, "run.log", "missing"),
    ("p1db_post.py", P1DB, "run.log", "p1db_tmeas_ns"),
    ("p1db_post.py", P1DB, "run.log", "p1db_pstart_dbm"),
    ("p1db_post.py", P1DB, "run.log", "vce_dc_max_v"),
]


@pytest.mark.parametrize("script, files, name, how", FAILS)
def test_post_fails(tmp_path, script, files, name, how):
    run = case_dir(tmp_path, files)
    path = run / name
    if how == "missing":
        path.unlink()
    elif how == "empty":
        path.write_text("")
    elif how == "nan":
        _nan(path)
    else:
        _edit_log(run, drop=(how,))                                    # schedule line gone
    r = run_post(script, run)
    assert r.returncode != 0
    assert r.stdout == ""
    assert r.stderr.strip()


@pytest.mark.parametrize("script", ["sparams_post.py", "noise_post.py", "p1db_post.py"])
def test_post_fails_without_signoff_dir(tmp_path, script):
    r = run_post(script, tmp_path, env_dir=False)
    assert r.returncode != 0 and r.stdout == "" and "SIGNOFF_DIR" in r.stderr


# -- plots -------------------------------------------------------------------

@pytest.mark.parametrize("fig, files, png", [("sparams", SPARAMS, "fig_sparams.png"),
                                             ("noise", NOISE, "fig_nf.png"),
                                             ("p1db", P1DB, "fig_p1db.png")])
def test_plot(tmp_path, fig, files, png):
    (tmp_path / "run").mkdir()
    run = case_dir(tmp_path / "run", files)
    r = subprocess.run([sys.executable, str(BENCHES / "plot.py"), fig, str(run),
                        str(tmp_path / "out"), "--label", "synthetic case"],
                       cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    out = tmp_path / "out" / png
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and out.stat().st_size < 100_000


# -- ngspice runner ------------------------------------------------------------
def fake_ngspice(tmp_path, monkeypatch, script):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir()
    return run


def test_run_deck_keeps_stderr_apart(tmp_path, monkeypatch):
    run = fake_ngspice(tmp_path, monkeypatch, "echo 'a = 1'; echo 'note' >&2; echo x > out.txt\n")
    assert rfpost.run_deck(run, "deck.sp", ["out.txt"]) == "a = 1\n"
    assert (run / "deck.err").read_text() == "note\n"


@pytest.mark.parametrize("script, reason", [
    ("echo 'Error: no such node' >&2; echo x > out.txt\n", "failed"),
    ("echo x > out.txt; exit 1\n", "failed"),
    ("echo 'a = 1'\n", "wrote no out.txt"),
])
def test_run_deck_fails(tmp_path, monkeypatch, script, reason):
    run = fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(rfpost.PostError, match=reason):
        rfpost.run_deck(run, "deck.sp", ["out.txt"])


def test_board_files_cover_the_boards_includes():
    # command benches copy these into their run folder; a file the board includes and they miss fails ngspice
    cells = Path(__file__).resolve().parents[1] / "cells"
    wanted, fresh = {"board.sp"}, ["board.sp"]
    while fresh:
        text = (cells / fresh.pop()).read_text()
        for name in re.findall(r"^\.include\s+(\S+)", text, re.M):
            if name not in wanted:
                wanted.add(name)
                fresh.append(name)
    assert wanted == set(rfpost.BOARD_FILES)
