#----------------------------------------------------------------------------
# fit.py  poles, noise terms and cubics from block runs
#----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import rfpost  # noqa: E402
from lna_model import F_NORM, Rational  # noqa: E402


class FitError(Exception):
    pass


#-- rational fit, Sanathanan-Koerner iteration --------------------------------
def rational(f, h, n_num, n_den, iterations=30):
    """N(s)/D(s) with D's constant term 1, least relative error over f."""
    s = 1j * np.asarray(f) / F_NORM
    h = np.asarray(h)
    d_prev = np.ones_like(s)
    for _ in range(iterations):
        weight = 1 / (abs(d_prev) * abs(h))
        columns = [s**k for k in range(n_num, -1, -1)]                    # N, highest first
        columns += [-h * s**k for k in range(n_den, 0, -1)]               # D less its 1
        a = np.array(columns).T * weight[:, None]
        b = h * weight
        a_real = np.vstack([a.real, a.imag])
        b_real = np.concatenate([b.real, b.imag])
        scale = np.linalg.norm(a_real, axis=0)
        x, *_ = np.linalg.lstsq(a_real / scale, b_real, rcond=None)
        x /= scale
        num = x[:n_num + 1]
        den = np.concatenate([x[n_num + 1:], [1.0]])
        d_prev = np.polyval(den, s)
    # A pole that lands in the right half-plane is reflected, as vector fitting
    # does, and the zeros are fitted again to the stable denominator.
    poles = np.roots(den)
    if np.any(poles.real >= 0):
        poles = np.where(poles.real >= 0, -poles.real + 1j * poles.imag, poles)
        den = np.real(np.poly(poles)) / np.real(np.prod(-poles))
        d = np.polyval(den, s)
        a = np.array([s**k / d for k in range(n_num, -1, -1)]).T / abs(h)[:, None]
        b = h / abs(h)
        a_real = np.vstack([a.real, a.imag])
        b_real = np.concatenate([b.real, b.imag])
        scale = np.linalg.norm(a_real, axis=0)
        num, *_ = np.linalg.lstsq(a_real / scale, b_real, rcond=None)
        num /= scale
    fit = Rational(list(num), list(den))
    if np.any(np.roots(den).real >= 0):
        raise FitError(f"a pole in the right half-plane: {fit.poles_ghz()} GHz")
    return fit


def error_db(fit, f, h):
    return np.max(abs(20 * np.log10(abs(fit(f) / h))))


def delay_error_s(fit, f, h):
    """Largest difference in group delay over the points f, which must be close."""
    w = 2 * np.pi * np.asarray(f)
    return np.max(abs(np.gradient(np.unwrap(np.angle(fit(f) / h)), w)))


#-- noise terms, linear least squares -----------------------------------------
def terms(x, basis, y):
    a = np.array([b(x) for b in basis]).T
    coefficients, *_ = np.linalg.lstsq(a, y, rcond=None)
    return list(coefficients)


#-- fundamental of a two-level transient --------------------------------------
def fundamental(t, x, f, start, stop):
    """Amplitude at f over a window holding a whole number of cycles."""
    window = (t >= start) & (t < stop)
    return rfpost.tone_amplitude(x[window], t[window][0], rfpost.uniform_step(t[window]), f)


def cubic(y_small, y_large, level_ratio):
    """c in y = u + c u^3, from the fundamental at two input levels."""
    u_large = y_small * level_ratio                                         # linear at the large level
    return 4 / 3 * (y_large / u_large - 1) / u_large**2
