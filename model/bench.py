#----------------------------------------------------------------------------
# bench.py  fit the model at one corner, check it
#----------------------------------------------------------------------------
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import fit
import rfpost
from lna_model import K_B, T0, R_S, F_NORM, Model, s21, noise_factor, iip3_dbm, group_delay_s, width_s, \
    pulse, ringing_db

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).parent / "decks"
BAND = (3.5e9, 8.5e9)
F_TONE = 4.25e9                 # two-level transients
WINDOW_SMALL = (8e-9, 12e-9)    # 17 cycles each, the bias settled
WINDOW_LARGE = (40e-9, 44e-9)
MAX_FIT_ERROR_DB = 0.1          # in band, each block
MAX_FIT_DELAY_PS = 2.0          # in band, each block, since gd_spread reads the fit's phase


def fail(message):
    print(f"Error: {message}")
    sys.exit(1)


#-- run folder ----------------------------------------------------------------
def prepare(run):
    """Header, the extraction with OUT as a port, and the board."""
    header = Path(os.environ["SIGNOFF_HEADER"])
    if header.resolve() != (run / "header.spice").resolve():
        shutil.copy(header, run / "header.spice")
    core = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    opening = re.search(r"^\.subckt lna_core (.*)$", core, re.M | re.I)
    if not opening:
        fail("no .subckt lna_core in the netlist")
    body = core[opening.end():]
    if not re.search(r"\sout(\s|$)", body, re.M | re.I):
        fail("net out is not in the extracted core")
    core = core.replace(opening.group(0), f".subckt lna_core_probed {opening.group(1)} out")
    core = re.sub(r"^\.ends lna_core\b", ".ends lna_core_probed", core, flags=re.M | re.I)
    (run / "core.spice").write_text(core)
    for name in rfpost.BOARD_FILES:
        shutil.copy(ROOT / "cells" / name, run / name)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi"
    if not osdi.is_file():
        fail(f"{osdi} is missing")
    return osdi


def simulate(run, deck, outputs, osdi):
    """One deck in the run folder, with the kit's resistor model loaded first."""
    text = (DECKS / deck).read_text()
    (run / deck).write_text(text.replace(".control\n", f".control\npre_osdi {osdi}\n", 1))
    return rfpost.run_deck(run, deck, outputs)


def interpolate(f, h, f_new):
    return np.interp(f_new, f, h.real) + 1j * np.interp(f_new, f, h.imag)


def load_devices(core):
    """The resistors on OUT or LP inside the core (R_L and R_d), as ngspice names them."""
    cells, current = {}, None
    for line in core.read_text().lower().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            current = words[1]
            cells[current] = {"ports": words[2:], "lines": []}
        elif words[:1] == [".ends"]:
            current = None
        elif current and words and words[0][0] == "x":
            cells[current]["lines"].append(words)

    def walk(cell, path, nets):
        found = set()
        for words in cells[cell]["lines"]:
            model = [w for w in words[1:] if "=" not in w][-1]                 # the last word before the sizes
            if model in ("rppd", "rsil") and {"out", "lp"} & {nets.get(n, n) for n in words[1:3]}:
                found.add(f"n.{path}.{words[0]}.nr1")
            elif model in cells:
                pins = words[1:1 + len(cells[model]["ports"])]
                inner = dict(zip(cells[model]["ports"], [nets.get(n, n) for n in pins]))
                found |= walk(model, f"{path}.{words[0]}", inner)
        return found

    if "lna_core_probed" not in cells:
        fail("no lna_core_probed in the core netlist")
    names = walk("lna_core_probed", "xdut", {})
    if len(names) != 2:
        fail(f"found {len(names)} load resistors on OUT and LP, not 2")
    return names | {"r.xbrd.xlp.r1", "r.xbrd.xrlp.r1"}                      # Lp and its route


def noise_shares(path, load):
    """Noise power at the held OUT, split into the load's devices and all others."""
    header, values = path.read_text().split("\nValues:\n")
    variables = header.split("\nVariables:\n")[1].splitlines()
    names = [[word for word in line.split("\t") if word][1] for line in variables]
    values = np.array(values.split(), dtype=float)
    count = len(names)
    table = values.reshape(-1, count + 1)[:, 1:]                             # each point's index first
    data = dict(zip(names, table.T))
    devices = [n[len("onoise_"):] for n in names
               if n.startswith("onoise_") and n != "onoise_spectrum"
               and not any(n.startswith(other + "_") for other in names if other != n)]
    power = {d: data["onoise_" + d]**2 for d in devices}
    total = sum(power.values())
    if not np.allclose(total, data["onoise_spectrum"]**2, rtol=0.01):
        fail("the devices' noise does not add up to the total at OUT")
    missing = load - set(devices)
    if missing:
        fail(f"no noise share for {sorted(missing)}")
    load_power = sum(power[d] for d in load)
    return data["frequency"], {"load": load_power, "input": total - load_power}


def levels(t, y, deck_text):
    a1 = float(re.search(r"a1=([\d.]+)m", deck_text).group(1))
    a2 = float(re.search(r"a2=([\d.]+)m", deck_text).group(1))
    small = fit.fundamental(t, y, F_TONE, *WINDOW_SMALL)
    large = fit.fundamental(t, y, F_TONE, *WINDOW_LARGE)
    return small, large, a2 / a1


#-- main ----------------------------------------------------------------------
def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    osdi = prepare(run)
    for deck, outputs in (("input.sp", ["input_ac.txt", "input_noise.raw", "input_tran.txt"]),
                          ("load.sp", ["load_ac.txt", "load_tran.txt"]),
                          ("follower.sp", ["follower_ac.txt", "follower_noise.txt", "follower_tran.txt"]),
                          ("amplifier.sp", ["amplifier_ac.txt"])):
        simulate(run, deck, outputs, osdi)

    # gain: three blocks, each its own poles and zeros
    f, (i_sense,) = rfpost.read_wrdata_complex(run / "input_ac.txt", 1)
    y_t_sim = i_sense                                                      # into the held OUT
    _, (z_l_sim,) = rfpost.read_wrdata_complex(run / "load_ac.txt", 1)
    _, (v_rfout, v_out) = rfpost.read_wrdata_complex(run / "follower_ac.txt", 2)
    a_f_sim = v_rfout / v_out
    _, (v_amp,) = rfpost.read_wrdata_complex(run / "amplifier_ac.txt", 1)
    s21_sim = 2 * v_amp

    band = (f >= BAND[0]) & (f <= BAND[1])
    blocks = {}
    for name, h, orders in (("input", y_t_sim, (8, 8)),                  # pad with its coil, the T, Q1 with Le, Q2, C_byp
                            ("load", z_l_sim, (6, 6)),                   # Lp with R_L, R_d, OUT's C, Q2, Q3
                            ("follower", a_f_sim, (7, 8))):              # C_out's edge, Q3, R_o, the equaliser and the pad
        try:
            blocks[name] = fit.rational(f, h, *orders)
        except fit.FitError as error:
            fail(f"{name} fit: {error}")
        error = fit.error_db(blocks[name], f[band], h[band])
        print(f"fit_err_{name}_db = {error:.3f}")
        if error > MAX_FIT_ERROR_DB:
            fail(f"the {name} fit misses its run by {error:.2f} dB in band")
        delay_error = fit.delay_error_s(blocks[name], f[band], h[band]) * 1e12
        print(f"fit_gd_err_{name}_ps = {delay_error:.2f}")
        if delay_error > MAX_FIT_DELAY_PS:
            fail(f"the {name} fit misses its run's group delay by {delay_error:.1f} ps in band")

    # noise: each block's own sources, at the held OUT and at RFOUT
    f_n, shares = noise_shares(run / "input_noise.raw", load_devices(run / "core.spice"))
    _, (s_follower,) = rfpost.read_wrdata_real(run / "follower_noise.txt", 1)
    x = f_n / F_NORM
    y_t = interpolate(f, y_t_sim, f_n)                                     # the run, not the fit
    f1_excess = shares["input"] / (4 * K_B * T0 * R_S * abs(y_t)**2)
    noise_input = fit.terms(x, [np.ones_like, np.square, lambda u: 1 / u**2], f1_excess)
    noise_load = fit.terms(x, [np.ones_like, lambda u: 1 / u**2], shares["load"] / (4 * K_B * T0))
    noise_follower = fit.terms(x, [np.ones_like, np.square], s_follower**2 / (4 * K_B * T0))

    # cubic: two levels at 4.25 GHz through each block
    input_text = (DECKS / "input.sp").read_text()
    t, (i_sense_t,) = rfpost.read_wrdata_real(run / "input_tran.txt", 1)
    c_input = fit.cubic(*levels(t, i_sense_t, input_text))
    t, (v_out_t,) = rfpost.read_wrdata_real(run / "load_tran.txt", 1)
    c_load = fit.cubic(*levels(t, v_out_t, (DECKS / "load.sp").read_text()))
    t, (v_rfout_t, v_out_f) = rfpost.read_wrdata_real(run / "follower_tran.txt", 2)
    follower_text = (DECKS / "follower.sp").read_text()
    small_in, large_in, _ = levels(t, v_out_f, follower_text)
    small_out, large_out, _ = levels(t, v_rfout_t, follower_text)
    c_follower = fit.cubic(small_out, large_out, large_in / small_in)

    model = Model(blocks["input"], blocks["load"], blocks["follower"],
                  noise_input, noise_load, noise_follower, [c_input, c_load, c_follower])
    model.save(run / "model.json")

    # figures, model beside the transistors
    gain_model = 20 * np.log10(abs(s21(model, f)))
    gain_sim = 20 * np.log10(abs(s21_sim))
    f_band = np.linspace(*BAND, 101)
    gain_band = 20 * np.log10(abs(s21(model, f_band)))
    nf = 10 * np.log10(noise_factor(model, f_band))
    delay = group_delay_s(model, f_band)
    t, _, rfout = pulse(model)
    print(f"peak_s21_db = {gain_model.max():.2f}")
    print(f"flat_db = {gain_model.max() - gain_band.min():.2f}")
    print(f"nf_max_db = {nf.max():.2f}")
    print(f"amp_peak_s21_db = {gain_sim.max():.2f}")
    print(f"peak_err_db = {abs(gain_model.max() - gain_sim.max()):.3f}")
    print(f"iip3_dbm = {iip3_dbm(model):.2f}")
    print(f"gd_spread_ps = {(delay.max() - delay.min()) * 1e12:.1f}")
    delay_sim = rfpost.group_delay(f, s21_sim)[band]
    print(f"amp_gd_spread_ps = {(delay_sim.max() - delay_sim.min()) * 1e12:.1f}")
    print(f"ringing_db = {ringing_db(t, rfout):.1f}")
    print(f"width_10db_ps = {width_s(t, rfout) * 1e12:.1f}")
    for name, point in (("gd_3g5_ps", 3.5e9), ("gd_6g_ps", 6e9), ("gd_8g5_ps", 8.5e9)):
        print(f"{name} = {np.interp(point, f_band, delay) * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except rfpost.PostError as error:
        fail(str(error))
