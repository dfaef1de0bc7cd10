# ----------------------------------------------------------------------------
# rfpost.py  figures of the sparams, noise and p1db benches
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
import warnings

import numpy as np
import scipy.constants
import skrf

K_BOLTZMANN = scipy.constants.k        # J/K
T0_K        = 290.0                    # noise factor reference
RS_OHM      = 50.0                     # noise bench source
Z0_OHM      = 50.0                     # ports and loads

F_START_HZ, F_STOP_HZ  = 0.1e9, 30e9   # sparams sweep
BAND_LO_HZ, BAND_HI_HZ = 3.5e9, 8.5e9  # band, edges included
F_REJ_HZ               = 1.8e9         # rejection point

# Bridge a sweep end that falls short by less than one grid step and this share of the frequency,
# because ngspice's dec sweep ends on its last point below the stop frequency.
SHORT_MAX = 0.03

P1DB_SCHEDULE = ("p1db_pstart_dbm", "p1db_pstep_db", "p1db_nsteps",
                 "p1db_tstep_ns", "p1db_tmeas_ns", "p1db_f_ghz")
P1DB_SHORT   = ("p1db_nshort", "p1db_tshort_ns")   # optional: short steps after the small-signal ones
P1DB_NREF    = 3                       # small-signal steps
P1DB_MIN_SPC = 8                       # least samples per cycle

# Round a figure held to a minimum down and one held to a maximum up, so that rounding never
# turns a miss into a pass.
FIGURES = {
    "peak_s21_db":  (2, "down"),
    "f_peak_ghz":   (3, None),
    "flat_db":      (2, "up"),
    "s11_max_db":   (2, "up"),
    "s22_max_db":   (2, "up"),
    "rej_1g8_db":   (2, "down"),
    "mu_min":       (3, "down"),
    "f_mu_min_ghz": (3, None),
    "nf_max_db":    (2, "up"),
    "nf_min_db":    (2, None),
    "f_nf_max_ghz": (3, None),
    "ip1db_dbm":    (2, "down"),
    "gain_6g_db":   (2, None),
    "vce_max_v":    (3, "up"),
    # two-tone and monocycle transients, recorded outside CI
    "tone_dbm":         (2, None),
    "pout_4g_dbm":      (2, None),
    "pout_im3_3g5_dbm": (2, None),
    "pout_im3_5g_dbm":  (2, None),
    "iip3_lo_dbm":      (2, None),
    "iip3_hi_dbm":      (2, None),
    "iip3_dbm":         (2, None),
    "ringing_db":       (1, None),
    "rfout_peak_mv":    (2, None),
    "rfout_dc_mv":      (3, None),
    "width_10db_ps":    (1, None),
    # recovery after a strong burst
    "recovery_ns":   (2, "up"),
    "gain_probe_db": (2, None),
    "dip_db":        (2, None),
    "probe_dbm":     (2, None),
    "burst_dbm":     (2, None),
    # recovery after a train of strong monocycles, and desense under a CW blocker, recorded outside CI
    "train_recovery_ns": (2, "up"),
    "train_peak_dbm":    (2, None),
    "gain_db":           (2, None),
    "gain_blocked_db":   (2, None),
    "desense_db":        (2, "up"),
    "gain_spread_db":    (2, None),
    "ic1_drop_pct":      (1, None),
    "blocker_dbm":       (2, None),
    # the equaliser's share of the group delay, with no row
    "eq_gd_3g5_ps":   (1, None),
    "eq_gd_6g_ps":    (1, None),
    "eq_gd_8g5_ps":   (1, None),
    "eq_loss_3g5_db": (2, None),
    "eq_loss_6g_db":  (2, None),
    "eq_loss_8g5_db": (2, None),
    "eq_s11_max_db":  (2, "up"),
}


class PostError(Exception):
    """A figure can't be computed from what the deck wrote."""


# -- reading -----------------------------------------------------------------

def read_table(path, ncols):
    """Rows of an ngspice `wrdata` file as an (n, ncols) array."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")          # empty file raises below
            try:
                a = np.loadtxt(path, comments="#", ndmin=2)
            except ValueError:
                # vector names line (wr_vecnames)
                a = np.loadtxt(path, comments="#", ndmin=2, skiprows=1)
    except FileNotFoundError:
        raise PostError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as e:
        raise PostError(f"{path}: unreadable ({e})") from None
    except ValueError as e:
        raise PostError(f"{path}: not a table of numbers ({e})") from None
    if a.size == 0:
        raise PostError(f"{path}: empty")
    if a.shape[1] != ncols:
        raise PostError(f"{path}: {a.shape[1]} columns, expected {ncols}")
    bad = ~np.isfinite(a).all(axis=1)
    if bad.any():
        raise PostError(f"{path}: NaN or infinite value in data row {int(np.argmax(bad)) + 1}")
    return a


def _scale_and_columns(path, a, width):
    """The scale column, checked against every vector's copy of it."""
    scale = a[:, 0]
    for c in range(width, a.shape[1], width):
        if not np.allclose(a[:, c], scale, rtol=1e-9, atol=0):
            raise PostError(f"{path}: the scale of column {c + 1} differs from column 1")
    if len(scale) < 2 or np.any(np.diff(scale) <= 0):
        raise PostError(f"{path}: the scale (column 1) is not strictly increasing")
    return scale


def read_wrdata_complex(path, nvec):
    """Frequency and nvec complex vectors (frequency, real, imaginary per vector)."""
    a = read_table(path, 3 * nvec)
    f = _scale_and_columns(path, a, 3)
    return f, [a[:, 3 * i + 1] + 1j * a[:, 3 * i + 2] for i in range(nvec)]


def read_wrdata_real(path, nvec):
    """Scale and nvec real vectors (scale, value per vector)."""
    a = read_table(path, 2 * nvec)
    x = _scale_and_columns(path, a, 2)
    return x, [a[:, 2 * i + 1] for i in range(nvec)]


# The board's files, which command benches copy into their run folder beside the core.
BOARD_FILES = ("board.sp", "coil.sp", "pins.sp")

_LOG_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


def run_deck(run, deck, outputs):
    """ngspice -b on a deck in a run folder, one thread; the text of DECK.log. stderr goes to
    DECK.err, because its notes would split the lines printed on stdout."""
    log, notes = run / deck.replace(".sp", ".log"), run / deck.replace(".sp", ".err")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as out, open(notes, "w") as err:
        code = subprocess.call(["ngspice", "-b", deck], cwd=run, stdout=out, stderr=err, env=environment)
    text = log.read_text(errors="replace")
    if code != 0 or any(re.search(r"^\s*Error", t, re.M) for t in (text, notes.read_text(errors="replace"))):
        raise PostError(f"ngspice failed on {deck}; see {log} and {notes}")
    for name in outputs:
        if not (run / name).is_file():
            raise PostError(f"{deck} wrote no {name}; see {log}")
    return text


def read_log_values(path, required=(), optional=()):
    """The `name = value` lines of a deck's log as {name: float}; the last of a repeated name wins."""
    try:
        with open(path, encoding="utf-8", errors="replace") as fh:
            lines = fh.read().splitlines()
    except FileNotFoundError:
        raise PostError(f"{path}: missing") from None
    except OSError as e:
        raise PostError(f"{path}: unreadable ({e})") from None
    values = {}
    for line in lines:
        m = _LOG_LINE.match(line)
        if m:
            try:
                values[m.group(1)] = float(m.group(2).rstrip(",;"))
            except ValueError:
                pass                                   # not a figure line

    # required names present, all finite
    missing = [n for n in required if n not in values]
    if missing:
        raise PostError(f"{path}: no line for {', '.join(missing)}")
    bad = [n for n in (*required, *optional) if n in values and not math.isfinite(values[n])]
    if bad:
        raise PostError(f"{path}: {', '.join(bad)} is not a finite number")
    return values


def read_checked_run(run, data, nvec, schedule=()):
    """(log, t, vectors) of a transient deck's run folder: run.log's `name = value` lines, which must
    hold the schedule's names and bias_ok = 1, and the nvec real vectors that the deck wrote to data."""
    log = read_log_values(os.path.join(run, "run.log"), required=(*schedule, "bias_ok"))
    if log["bias_ok"] != 1:
        raise PostError("the deck's bias check failed (bias_ok = 0)")
    t, vectors = read_wrdata_real(os.path.join(run, data), nvec)
    return log, t, vectors


# -- dB ----------------------------------------------------------------------

def db20(x):
    """20 log10 |x|, for a voltage ratio or |S|."""
    return 20.0 * np.log10(np.abs(x))


def db10(p):
    return 10.0 * np.log10(p)


def w_to_dbm(p_w):
    return 10.0 * np.log10(np.asarray(p_w) / 1e-3)


def dbm_to_w(p_dbm):
    return 1e-3 * 10.0 ** (np.asarray(p_dbm) / 10.0)


def vpeak_to_dbm(v_peak, r_ohm=Z0_OHM):
    """Power of a sine of peak v_peak across r_ohm, v_peak^2 / (2 r_ohm), in dBm."""
    return w_to_dbm(np.asarray(v_peak) ** 2 / (2.0 * r_ohm))


# -- grids -------------------------------------------------------------------

def _reach(x, what, end, xq):
    """Raise unless the sweep's end x[end] is short of xq by less than a step and SHORT_MAX."""
    if end == -1:
        short, step = xq - x[-1], (x[-1] - x[-2]) * x[-1] / x[-2]
    else:
        short, step = x[0] - xq, (x[1] - x[0]) * x[0] / x[1]
    if short > step * (1 + 1e-6) or short > SHORT_MAX * abs(xq):
        raise PostError(f"{what}: the sweep ({x[0] / 1e9:.4g} to {x[-1] / 1e9:.4g} GHz) "
                        f"does not reach {xq / 1e9:.4g} GHz")


def check_span(f, lo, hi, what="sweep"):
    if f[0] > lo:
        _reach(f, what, 0, lo)
    if f[-1] < hi:
        _reach(f, what, -1, hi)


def value_at(f, y, fq, what="value"):
    """y at fq, linear in f; just past an end, extrapolated from the last two points."""
    if f[0] <= fq <= f[-1]:
        return float(np.interp(fq, f, y))
    if fq > f[-1]:
        _reach(f, what, -1, fq)
        i, j = -2, -1
    else:
        _reach(f, what, 0, fq)
        i, j = 0, 1
    return float(y[j] + (y[j] - y[i]) * (fq - f[j]) / (f[j] - f[i]))


def band(f, y, lo, hi, what="band"):
    """(f, y) from lo to hi inclusive, with the edges added by value_at."""
    tol = 1e-9 * hi
    inside = (f > lo + tol) & (f < hi - tol)
    fb = np.concatenate(([lo], f[inside], [hi]))
    yb = np.concatenate(([value_at(f, y, lo, what)], y[inside], [value_at(f, y, hi, what)]))
    return fb, yb


# -- S-parameters ------------------------------------------------------------

def group_delay(f, h):
    """-d(phase)/d(omega) of h on the sweep's own points (s)."""
    return -np.gradient(np.unwrap(np.angle(h)), 2 * np.pi * np.asarray(f))


def read_sparams(path):
    """skrf.Network from `wrdata sparams.txt s_1_1 s_2_1 s_1_2 s_2_2`, 50 ohm ports."""
    f, (s11, s21, s12, s22) = read_wrdata_complex(path, 4)
    s = np.empty((len(f), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=Z0_OHM,
                        name="ouruwb")


# Written out here because scikit-rf 2.3 has no Edwards-Sinsky mu.
def mu(ntwk, side="load"):
    """Edwards-Sinsky geometric stability factor, above 1 where unconditionally stable.

    load:   mu  = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|)
    source: mu' = (1 - |S22|^2) / (|S11 - D conj(S22)| + |S12 S21|)
    with D = S11 S22 - S12 S21. mu is the distance from the centre of the load plane to the
    nearest load that makes |Gin| = 1, and mu' the same for sources (M. L. Edwards and
    J. H. Sinsky, IEEE Trans. Microwave Theory Tech., vol. 40, no. 12, 1992)."""
    s11, s12, s21, s22 = ntwk.s[:, 0, 0], ntwk.s[:, 0, 1], ntwk.s[:, 1, 0], ntwk.s[:, 1, 1]
    d = s11 * s22 - s12 * s21
    if side == "source":
        return (1 - abs(s22) ** 2) / (abs(s11 - d * np.conj(s22)) + abs(s12 * s21))
    if side == "load":
        return (1 - abs(s11) ** 2) / (abs(s22 - d * np.conj(s11)) + abs(s12 * s21))
    raise ValueError(f"side must be 'source' or 'load', not {side!r}")


def sparams_figures(ntwk, span=(F_START_HZ, F_STOP_HZ), lo=BAND_LO_HZ, hi=BAND_HI_HZ, f_rej=F_REJ_HZ):
    """The sparams bench's figures, unrounded."""
    f = ntwk.f
    check_span(f, *span, what="sparams")
    sdb = ntwk.s_db
    s11, s21, s22 = sdb[:, 0, 0], sdb[:, 1, 0], sdb[:, 1, 1]

    # Peak and mu over the whole span, with its ends interpolated, so that a grid whose last
    # point falls short of 30 GHz still judges 30 GHz.
    fw, s21w = band(f, s21, *span, "S21")
    i_pk = int(np.argmax(s21w))
    peak = float(s21w[i_pk])
    fm, mus = band(f, mu(ntwk, "load"), *span, "mu")   # mu' agrees on > 1
    i_mu = int(np.argmin(mus))

    return {
        "peak_s21_db": peak,
        "f_peak_ghz": fw[i_pk] / 1e9,
        "flat_db": peak - float(band(f, s21, lo, hi, "S21")[1].min()),
        "s11_max_db": float(band(f, s11, lo, hi, "S11")[1].max()),
        "s22_max_db": float(band(f, s22, lo, hi, "S22")[1].max()),
        "rej_1g8_db": peak - value_at(f, s21, f_rej, "S21"),
        "mu_min": float(mus[i_mu]),
        "f_mu_min_ghz": fm[i_mu] / 1e9,
    }


# -- noise -------------------------------------------------------------------

# Add the source's noise here at T0 and keep the deck's 50 ohm source noiseless (noisy=0), because
# an instance temp=16.85 on an ngspice 45 resistor gave 317 K whatever the circuit's temperature.
def noise_factor(inoise):
    """F = 1 + inoise^2 / (4 k T0 Rs), with inoise the added noise in V/sqrt(Hz) at the source."""
    return 1.0 + np.asarray(inoise) ** 2 / (4.0 * K_BOLTZMANN * T0_K * RS_OHM)


def read_noise(path):
    """Frequency and inoise from `wrdata noise.txt inoise_spectrum onoise_spectrum`."""
    f, (inoise, _onoise) = read_wrdata_real(path, 2)
    if np.any(inoise <= 0):
        raise PostError(f"{path}: inoise is not positive everywhere")
    return f, inoise


def noise_figures(f, inoise, lo=BAND_LO_HZ, hi=BAND_HI_HZ):
    fb, nf = band(f, db10(noise_factor(inoise)), lo, hi, "noise")
    i = int(np.argmax(nf))
    return {"nf_max_db": float(nf[i]), "nf_min_db": float(nf.min()), "f_nf_max_ghz": fb[i] / 1e9}


# -- P1dB --------------------------------------------------------------------

def tone_amplitude(v, t0, dt, f):
    """Peak amplitude at f of samples v[n] at t0 + n dt, 2/N |sum v exp(-j w t)|.

    Exact for whole cycles on a uniform grid."""
    n = np.arange(len(v))
    return float(2.0 / len(v) * abs(np.sum(v * np.exp(-2j * np.pi * f * (t0 + n * dt)))))


def uniform_step(t, what="transient"):
    dt = (t[-1] - t[0]) / (len(t) - 1)
    if np.max(np.abs(np.diff(t) - dt)) > 0.01 * dt:
        raise PostError(f"{what}: the time grid is not uniform (linearize before wrdata)")
    return dt


def p1db_step_ends(sched, n, what="p1db"):
    """End of each of n steps (s): P1DB_NREF steps of p1db_tstep_ns, then p1db_nshort steps of
    p1db_tshort_ns (none when the schedule names none), then p1db_tstep_ns again."""
    tstep, tmeas = sched["p1db_tstep_ns"] * 1e-9, sched["p1db_tmeas_ns"] * 1e-9
    nshort = sched.get("p1db_nshort", 0)
    if nshort != round(nshort) or nshort < 0:
        raise PostError(f"{what}: p1db_nshort = {nshort:g}, needs a whole number from 0")
    if nshort and "p1db_tshort_ns" not in sched:
        raise PostError(f"{what}: p1db_nshort needs p1db_tshort_ns")
    tshort = sched["p1db_tshort_ns"] * 1e-9 if nshort else tstep
    if not 0 < tmeas <= min(tstep, tshort):
        raise PostError(f"{what}: needs 0 < p1db_tmeas_ns <= p1db_tstep_ns and p1db_tshort_ns")
    k = np.arange(n)
    short = (k >= P1DB_NREF) & (k < P1DB_NREF + int(round(nshort)))
    return np.cumsum(np.where(short, tshort, tstep))


def p1db_steps(t, vout, sched, what="p1db"):
    """Available input power and output power into Z0_OHM, in dBm, per step.

    Step k ends at p1db_step_ends' k-th time, and its tone is taken over its last tmeas."""
    # schedule
    n = sched["p1db_nsteps"]
    if n != round(n) or n < P1DB_NREF + 1:
        raise PostError(f"{what}: p1db_nsteps = {n:g}, needs a whole number above {P1DB_NREF}")
    n = int(round(n))
    f = sched["p1db_f_ghz"] * 1e9
    tmeas = sched["p1db_tmeas_ns"] * 1e-9
    if f <= 0:
        raise PostError(f"{what}: needs p1db_f_ghz > 0")
    ends = p1db_step_ends(sched, n, what)
    cycles = f * tmeas
    if abs(cycles - round(cycles)) > 1e-6 * cycles:
        raise PostError(f"{what}: p1db_tmeas_ns holds {cycles:.4f} cycles, not a whole number")
    dt = uniform_step(t, what)
    if 1.0 / (f * dt) < P1DB_MIN_SPC:
        raise PostError(f"{what}: {1 / (f * dt):.1f} samples per cycle, needs {P1DB_MIN_SPC}")

    # output tone per step
    pout = np.empty(n)
    for k in range(n):
        i0 = (ends[k] - tmeas - t[0]) / dt
        i1 = (ends[k] - t[0]) / dt
        if abs(i0 - round(i0)) > 0.01 or abs(i1 - round(i1)) > 0.01:
            raise PostError(f"{what}: step {k}'s window does not start and end on the time grid")
        i0, i1 = int(round(i0)), int(round(i1))
        if i0 < 0 or i1 > len(t):
            raise PostError(f"{what}: the transient ({t[0] * 1e9:.4g} to {t[-1] * 1e9:.4g} ns) "
                            f"does not hold step {k}")
        pout[k] = vpeak_to_dbm(tone_amplitude(vout[i0:i1], t[0] + i0 * dt, dt, f))
    pavs = sched["p1db_pstart_dbm"] + sched["p1db_pstep_db"] * np.arange(n)
    return pavs, pout


def compression_point(pavs, gain, drop_db=1.0, nref=P1DB_NREF):
    """(small-signal gain, input power where the gain first falls drop_db below it, or None).

    The small-signal gain is the mean of the first nref steps, and the crossing is linear
    between its two steps."""
    g0 = float(np.mean(gain[:nref]))
    target = g0 - drop_db
    for k in range(1, len(gain)):
        if gain[k - 1] > target >= gain[k]:
            x = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
            return g0, float(pavs[k - 1] + x * (pavs[k] - pavs[k - 1]))
    return g0, None


def vce_peak(t, vces, pavs, ip1db, sched):
    """Highest VCE of all columns up to the end of the first step at or above ip1db."""
    k = int(np.argmax(pavs >= ip1db - 1e-9))       # such a step exists
    i_end = int(round((p1db_step_ends(sched, k + 1)[k] - t[0]) / uniform_step(t)))
    if i_end < 1:
        raise PostError("p1db: the transient starts after the compression step")
    return float(max(np.max(v[:i_end]) for v in vces))


# -- printing ----------------------------------------------------------------

def format_figure(name, value):
    """'name = value', rounded as FIGURES says."""
    if not math.isfinite(value):
        raise PostError(f"{name} is not a finite number")
    decimals, toward = FIGURES[name]
    x = value * 10 ** decimals
    x = math.floor(x + 1e-6) if toward == "down" else math.ceil(x - 1e-6) if toward == "up" else round(x)
    text = f"{x / 10 ** decimals:.{decimals}f}"
    if float(text) == 0:
        text = text.lstrip("-")                        # no negative zero
    return f"{name} = {text}"


def figure_lines(figs, names):
    missing = [n for n in names if n not in figs]
    if missing:
        raise PostError(f"no value for {', '.join(missing)}")
    return [format_figure(n, figs[n]) for n in names]


# -- running a post ----------------------------------------------------------

def run_post(tag, compute):
    """Print compute(run folder)'s lines and return 0, or print the reason to stderr and return 1."""
    run = os.environ.get("SIGNOFF_DIR", "")
    try:
        if not os.path.isdir(run):
            raise PostError(f"SIGNOFF_DIR is not a folder: {run!r}")
        lines = compute(run)
    except (PostError, OSError) as e:
        print(f"{tag}: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
