#----------------------------------------------------------------------------
# test_model.py  the model's equations, fits and readers
#----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import fit  # noqa: E402
from lna_model import (F_NORM, R_S, Model, Rational, iip3_dbm, noise_factor, pulse,  # noqa: E402
                       ringing_db, s21, width_s)


def flat(gain):
    return Rational([gain], [1.0])


def plain_model(cubic=(0.0, 0.0, 0.0), gains=(0.04, 100.0, 0.6)):
    return Model(flat(gains[0]), flat(gains[1]), flat(gains[2]),
                 [0.0, 0.0, 0.0], [0.0, 0.0], [0.0, 0.0], list(cubic))


#-- rational fit --------------------------------------------------------------
def test_fit_recovers_a_band_pass():
    f = np.logspace(np.log10(0.2e9), np.log10(30e9), 200)
    s = 1j * f / F_NORM
    h = 3 * s / (s**2 + 0.8 * s + 1)                         # resonance at 6 GHz, Q 1.25
    result = fit.rational(f, h, 1, 2)
    assert fit.error_db(result, f, h) < 1e-6
    assert sorted(abs(result.poles_ghz())) == pytest.approx([6.0, 6.0], rel=1e-6)


def test_fit_delay_error_is_a_pure_delay_left_out():
    f = np.linspace(3.5e9, 8.5e9, 101)
    s = 1j * f / F_NORM
    h = 3 * s / (s**2 + 0.8 * s + 1)
    result = fit.rational(f, h, 1, 2)
    late = h * np.exp(-2j * np.pi * f * 7e-12)             # the same block, 7 ps later
    assert fit.delay_error_s(result, f, h) < 1e-15
    assert fit.delay_error_s(result, f, late) == pytest.approx(7e-12, rel=1e-6)
    assert fit.error_db(result, f, late) < 1e-6             # which magnitude alone cannot see


def test_fit_reflects_a_pole_in_the_right_half_plane():
    f = np.logspace(np.log10(0.2e9), np.log10(30e9), 200)
    s = 1j * f / F_NORM
    h = 1 / (1 - s / 500)                                    # a right half-plane pole at 3 THz
    result = fit.rational(f, h, 0, 1)
    assert np.all(result.poles_ghz().real < 0)
    assert fit.error_db(result, f, h) < 0.01                 # same magnitude, a little phase


#-- two-level cubic -----------------------------------------------------------
def test_fundamental_and_cubic():
    t = np.arange(0, 44e-9, 1e-12)
    c = -0.5
    a1, a2 = 0.01, 0.4
    for amplitude in (a1, a2):
        u = amplitude * np.sin(2 * np.pi * 4.25e9 * t)
        y = u + c * u**3
        window = bench.WINDOW_LARGE if amplitude == a2 else bench.WINDOW_SMALL
        got = fit.fundamental(t, y, 4.25e9, *window)
        assert got == pytest.approx(amplitude * (1 + 0.75 * c * amplitude**2), rel=1e-6)
    small = a1 * (1 + 0.75 * c * a1**2)
    large = a2 * (1 + 0.75 * c * a2**2)
    assert fit.cubic(small, large, a2 / a1) == pytest.approx(c, rel=0.01)


def test_iip3_of_one_cubic_is_the_textbook_figure():
    c = -2000.0                                              # on the cascode's current
    g = 0.04
    m = plain_model(cubic=(c, 0.0, 0.0), gains=(g, 100.0, 0.6))
    emf = np.sqrt(4 / (3 * abs(c))) / g                      # EMF amplitude at IP3
    expected = 10 * np.log10(emf**2 / (8 * R_S) / 1e-3)
    assert iip3_dbm(m) == pytest.approx(expected, abs=0.01)


#-- linear figures ------------------------------------------------------------
def test_s21_is_the_product_of_the_blocks():
    m = plain_model(gains=(0.04, 100.0, 0.6))
    assert abs(s21(m, 6e9)) == pytest.approx(2 * 0.04 * 100.0 * 0.6)


def test_noiseless_blocks_give_0_db():
    m = plain_model()
    assert noise_factor(m, np.array([3.5e9, 8.5e9])) == pytest.approx([1.0, 1.0])


def test_source_noise_alone_doubles_f():
    m = plain_model()
    m.noise_input = [1.0, 0.0, 0.0]
    assert noise_factor(m, 6e9) == pytest.approx(2.0)


def test_a_flat_amplifier_does_not_ring():
    t, emf, rfout = pulse(plain_model())
    assert ringing_db(t, rfout) > 60


#-- readers -------------------------------------------------------------------
def test_width_of_a_gaussian_burst():
    t = np.arange(0, 4e-9, 1 / 512e9)
    sigma = 100e-12
    y = np.exp(-(t - 2e-9)**2 / (2 * sigma**2)) * np.cos(2 * np.pi * 6e9 * t)
    assert width_s(t, y) == pytest.approx(2 * sigma * np.sqrt(np.log(10)), rel=1e-3)


def test_width_refuses_a_pulse_cut_by_the_record():
    t = np.arange(0, 0.3e-9, 1 / 512e9)
    y = np.exp(-(t - 0.15e-9)**2 / (2 * (100e-12)**2)) * np.cos(2 * np.pi * 6e9 * t)
    with pytest.raises(ValueError):
        width_s(t, y)


def test_load_resistors_in_an_extraction():
    names = bench.load_devices(CASES / "flat_core.spice")
    assert {"n.xdut.x2.nr1", "n.xdut.x3.nr1"} <= names
    assert "n.xdut.x7.nr1" not in names


def test_load_resistors_in_a_schematic():
    names = bench.load_devices(CASES / "hier_core.spice")
    assert {"n.xdut.xcas.xrl.nr1", "n.xdut.xcas.xrd.nr1"} <= names
    assert "n.xdut.xcas.xr1.nr1" not in names


# A cut-down ngspice ASCII noise plot, two points, written out by the tests.
NOISE_RAW = """Title: cut-down noise plot
Date: none
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
	0	frequency	frequency
	1	onoise_spectrum	voltage-density
	2	onoise_n.xdut.x2.nr1	voltage-density
	3	onoise_n.xdut.x2.nr1_body thermal noise	voltage-density
	4	onoise_r.xbrd.xlp.r1	voltage-density
	5	onoise_q.xdut.x71.qnpn13g2	voltage-density
Values:
 0	4e9
	5e-12
	3e-12
	3e-12
	0
	4e-12
 1	8e9
	5e-12
	0
	0
	3e-12
	4e-12
"""


@pytest.fixture
def noise_raw(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(NOISE_RAW)
    return path


def test_noise_shares_split_and_add_up(noise_raw):
    f, shares = bench.noise_shares(noise_raw, {"n.xdut.x2.nr1", "r.xbrd.xlp.r1"})
    assert list(f) == [4e9, 8e9]
    assert shares["load"] == pytest.approx([9e-24, 9e-24])
    assert shares["input"] == pytest.approx([16e-24, 16e-24])


def test_noise_shares_refuse_a_missing_device(noise_raw):
    with pytest.raises(SystemExit):
        bench.noise_shares(noise_raw, {"n.xdut.x9.nr1"})
