#----------------------------------------------------------------------------
# lna_model.py  gain poles, noise sources and one cubic per stage
#----------------------------------------------------------------------------
import json
from dataclasses import dataclass, asdict

import numpy as np

K_B = 1.380649e-23
T0 = 290.0
R_S = 50.0
F_NORM = 6e9                    # s is normalised to 2 pi 6 GHz, so s = j at 6 GHz


#-- a transfer function as poles and zeros -----------------------------------
@dataclass
class Rational:
    num: list                   # polynomial coefficients in s / (2 pi 6 GHz), highest first
    den: list

    def __call__(self, f):
        s = 1j * np.asarray(f, dtype=float) / F_NORM
        return np.polyval(self.num, s) / np.polyval(self.den, s)

    def poles_ghz(self):
        return np.roots(self.den) * F_NORM / 1e9


#-- the amplifier -------------------------------------------------------------
@dataclass
class Model:
    y_t: Rational               # source EMF to the cascode's current into a held OUT (S)
    z_l: Rational               # impedance at OUT: load, Q2 and the follower (ohm)
    a_f: Rational               # OUT to RFOUT into 50 ohm
    noise_input: list           # F1 - 1 = n0 + n2 x^2 + nm2 / x^2, x = f / 6 GHz
    noise_load: list            # load's current into OUT = 4 k T0 (g0 + gm2 / x^2)
    noise_follower: list        # follower's voltage at RFOUT = 4 k T0 (q0 + q2 x^2)
    cubic: list                 # c1 (1/A^2) on the cascode's current, c2 and c3 (1/V^2) on OUT and RFOUT

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1)

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            data = json.load(handle)
        for name in ("y_t", "z_l", "a_f"):
            data[name] = Rational(**data[name])
        return cls(**data)


def s21(m, f):
    return 2 * m.y_t(f) * m.z_l(f) * m.a_f(f)


def noise_factor(m, f):
    x = np.asarray(f) / F_NORM
    n0, n2, nm2 = m.noise_input
    g0, gm2 = m.noise_load
    q0, q2 = m.noise_follower
    f1_excess = n0 + n2 * x**2 + nm2 / x**2                               # T, Q1, Le, Q2, bias
    f_load = (g0 + gm2 / x**2) / (R_S * abs(m.y_t(f))**2)                 # R_d, and R_L with Lp
    f_follower = (q0 + q2 * x**2) / (R_S * abs(s21(m, f) / 2)**2)         # Q3, Q4, R_o
    return 1 + f1_excess + f_load + f_follower


#-- large signal: each stage linear, then its cubic ---------------------------
def respond(m, emf, fs):
    """RFOUT for a periodic EMF sampled at fs; the record is one period."""
    f = np.fft.rfftfreq(len(emf), 1 / fs)
    c1, c2, c3 = m.cubic

    def stage(x, h, c):
        y = np.fft.irfft(np.fft.rfft(x) * h(f), len(x))
        return y + c * y**3

    i_cascode = stage(emf, m.y_t, c1)
    v_out = stage(i_cascode, m.z_l, c2)
    return stage(v_out, m.a_f, c3)


def iip3_dbm(m, f1=4e9, f2=4.5e9, p_tone_dbm=-40.0):
    """Input IP3 from two tones, each p_tone_dbm available from 50 ohm."""
    spacing = f2 - f1
    n = 1024
    fs = n * spacing
    t = np.arange(n) / fs
    a = np.sqrt(8 * R_S * 1e-3 * 10**(p_tone_dbm / 10))                   # EMF amplitude
    emf = a * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
    spectrum = abs(np.fft.rfft(respond(m, emf, fs)))
    fundamental = spectrum[round(f1 / spacing)]
    im3 = spectrum[round((2 * f1 - f2) / spacing)]
    return p_tone_dbm + 20 * np.log10(fundamental / im3) / 2


def group_delay_s(m, f):
    phase = np.unwrap(np.angle(s21(m, f)))
    return -np.gradient(phase, 2 * np.pi * np.asarray(f))


#-- Gaussian monocycle --------------------------------------------------------
def monocycle(t, f_centre=6e9, amplitude=10e-3):
    """First derivative of a Gaussian, its spectrum peaking at f_centre."""
    tau = 1 / (2 * np.pi * f_centre)
    u = t / tau
    return amplitude * u * np.exp(0.5 - u**2 / 2)


def envelope(x):
    spectrum = np.fft.fft(x)
    n = len(x)
    weight = np.zeros(n)
    weight[0] = 1
    weight[1:(n + 1) // 2] = 2
    if n % 2 == 0:
        weight[n // 2] = 1
    return abs(np.fft.ifft(spectrum * weight))


def ringing_db(t, y, after=150e-12):
    """Highest |y| from `after` past the main peak on, in dB below that peak."""
    peak = abs(y).argmax()
    tail = abs(y[t >= t[peak] + after])
    return 20 * np.log10(abs(y[peak]) / tail.max())


def width_s(t, y, below_db=10.0):
    """Time the envelope of y stays within below_db of its peak, around the peak."""
    env = envelope(y)
    peak = env.argmax()
    level = env[peak] * 10**(-below_db / 20)
    low = peak
    while low > 0 and env[low - 1] >= level:
        low -= 1
    high = peak
    while high < len(env) - 1 and env[high + 1] >= level:
        high += 1
    if low == 0 or high == len(env) - 1:
        raise ValueError("the pulse's envelope does not fall below the level inside the record")

    # edges by linear interpolation between samples
    start = np.interp(level, [env[low - 1], env[low]], [t[low - 1], t[low]])
    end = np.interp(level, [env[high + 1], env[high]], [t[high + 1], t[high]])
    return end - start


def pulse(m, f_centre=6e9, amplitude=10e-3, span=4e-9, fs=512e9):
    """Monocycle centred at 1 ns in a 4 ns record, and RFOUT for it."""
    t = np.arange(round(span * fs)) / fs
    emf = monocycle(t - 1e-9, f_centre, amplitude)
    return t, emf, respond(m, emf, fs)
