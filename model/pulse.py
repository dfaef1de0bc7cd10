#----------------------------------------------------------------------------
# pulse.py  Gaussian monocycle through the fitted model
#----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).parent))
from lna_model import Model, group_delay_s, pulse, ringing_db, width_s  # noqa: E402

BAND = (3.5e9, 8.5e9)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("model", help="model.json from a run of the model bench")
    parser.add_argument("out", help="folder for fig_pulse.png")
    parser.add_argument("--label", required=True, help="corner, for the plot's title")
    args = parser.parse_args()

    m = Model.load(args.model)
    t, emf, rfout = pulse(m)
    delay = group_delay_s(m, np.linspace(*BAND, 101))
    ringing = ringing_db(t, rfout)
    print(f"ringing_db = {ringing:.1f}")
    print(f"width_10db_ps = {width_s(t, rfout) * 1e12:.1f}")
    print(f"gd_spread_ps = {(delay.max() - delay.min()) * 1e12:.1f}")
    print(f"peak_out_mv = {abs(rfout).max() * 1e3:.2f}")

    # input and output on one time axis, each in mV
    plt.rcParams.update({"figure.figsize": (5.6, 4.2), "figure.dpi": 100, "font.size": 8,
                         "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2,
                         "legend.fontsize": 7, "legend.frameon": False})
    figure, axis = plt.subplots()
    window = (t > 0.7e-9) & (t < 2.2e-9)
    axis.plot(t[window] * 1e9, emf[window] * 1e3, label="source EMF")
    axis.plot(t[window] * 1e9, rfout[window] * 1e3, label="RFOUT into 50 ohm")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("voltage (mV)")
    axis.set_title(f"Gaussian monocycle at 6 GHz through the model\n"
                   f"{args.label}: ringing {ringing:.1f} dB below the peak")
    axis.legend(loc="upper right")
    figure.tight_layout()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    figure.savefig(Path(args.out) / "fig_pulse.png")
    print(f"fig_pulse.png: {Path(args.out) / 'fig_pulse.png'}")


if __name__ == "__main__":
    main()
