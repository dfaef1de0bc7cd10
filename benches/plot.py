#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot.py  datasheet figures from a bench's run folder
# ----------------------------------------------------------------------------
import argparse
import os
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfpost  # noqa: E402

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS   = os.path.join(ROOT, "signoff", "ouruwb.limits.toml")
BAND_GHZ = (rfpost.BAND_LO_HZ / 1e9, rfpost.BAND_HI_HZ / 1e9)
STYLE    = {"figure.figsize": (5.6, 4.2), "figure.dpi": 100, "font.size": 8, "axes.grid": True,
            "grid.alpha": 0.3, "lines.linewidth": 1.2, "legend.fontsize": 7, "legend.frameon": False}


# -- limits ------------------------------------------------------------------

def limit(figure):
    """(min, max) of the locked row on figure ("noise.nf_max_db"), or (None, None)."""
    try:
        with open(LIMITS, "rb") as fh:
            rows = tomllib.load(fh).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError):
        return None, None
    for row in rows:
        # plain rows only
        if row.get("figure") == figure and not row.get("samples") and not row.get("stretch"):
            return row.get("min"), row.get("max")
    return None, None


def spec_line(ax, figure, what=""):
    for value in limit(figure):
        if value is not None:
            ax.axhline(value, color="0.4", ls="--", lw=0.8)
            ax.annotate(f"spec {what}{value:g}", (1.0, value), xycoords=("axes fraction", "data"),
                        ha="right", va="bottom", fontsize=6, color="0.3")


# -- common parts ------------------------------------------------------------

def finish(fig, axes, title, label, out):
    axes[0].set_title(f"ouruwb {title}" + (f" ({label})" if label else ""))
    for ax in axes:
        if ax.get_legend() is None and ax.get_legend_handles_labels()[0]:
            ax.legend(loc="best")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def band_shade(ax):
    ax.axvspan(*BAND_GHZ, color="tab:green", alpha=0.08, lw=0)


# -- figures -----------------------------------------------------------------

def fig_sparams(run, out, label):
    ntwk = rfpost.read_sparams(os.path.join(run, "sparams.txt"))
    f, sdb = ntwk.f / 1e9, ntwk.s_db
    fig, (ax, axm) = plt.subplots(2, 1, sharex=True, height_ratios=(3, 1.2))

    # magnitudes
    for (i, j), name in (((1, 0), "S21"), ((0, 0), "S11"), ((1, 1), "S22")):
        ax.plot(f, sdb[:, i, j], label=name)
    band_shade(ax)
    spec_line(ax, "sparams.peak_s21_db", "peak S21 ")
    spec_line(ax, "sparams.s11_max_db", "S11 ")
    ax.set_ylabel("dB")

    # stability
    axm.plot(f, rfpost.mu(ntwk, "load"), color="tab:purple", label="mu (Edwards-Sinsky)")
    band_shade(axm)
    spec_line(axm, "sparams.mu_min")
    axm.set_ylabel("mu")
    axm.set_xscale("log")
    axm.set_xlabel("frequency (GHz)")

    finish(fig, (ax, axm), "S-parameters, 50 ohm", label, os.path.join(out, "fig_sparams.png"))


def fig_nf(run, out, label):
    f, inoise = rfpost.read_noise(os.path.join(run, "noise.txt"))
    fig, ax = plt.subplots()
    ax.plot(f / 1e9, rfpost.db10(rfpost.noise_factor(inoise)), label="NF, source at 290 K")
    band_shade(ax)
    spec_line(ax, "noise.nf_max_db", "NF ")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("NF (dB)")
    finish(fig, (ax,), "noise figure", label, os.path.join(out, "fig_nf.png"))


def fig_p1db(run, out, label):
    log = rfpost.read_log_values(os.path.join(run, "run.log"), required=rfpost.P1DB_SCHEDULE,
                                 optional=rfpost.P1DB_SHORT)
    t, (vout, *_) = rfpost.read_wrdata_real(os.path.join(run, "p1db.txt"), 6)
    pavs, pout = rfpost.p1db_steps(t, vout, log)
    g0, ip1db = rfpost.compression_point(pavs, pout - pavs)

    # output power and gain
    fig, ax = plt.subplots()
    ax.plot(pavs, pout, "o-", ms=3, label="Pout into 50 ohm")
    ax.plot(pavs, pavs + g0, ":", color="0.5", label=f"small-signal, {g0:.1f} dB")
    ax.set_xlabel(f"available input power at {log['p1db_f_ghz']:g} GHz (dBm)")
    ax.set_ylabel("Pout (dBm)")
    axg = ax.twinx()
    axg.plot(pavs, pout - pavs, "s-", ms=3, color="tab:red", label="gain")
    axg.set_ylabel("gain (dB)", color="tab:red")
    axg.grid(False)

    # compression point and limit
    if ip1db is not None:
        ax.axvline(ip1db, color="tab:red", ls="--", lw=0.8)
        ax.annotate(f"IP1dB {ip1db:.1f} dBm", (ip1db, 0.05), xycoords=("data", "axes fraction"),
                    ha="right", fontsize=7, color="tab:red")
    lo, _ = limit("p1db.ip1db_dbm")
    if lo is not None:
        ax.axvline(lo, color="0.4", ls="--", lw=0.8)
        ax.annotate(f"spec {lo:g}", (lo, 0.95), xycoords=("data", "axes fraction"), ha="left",
                    va="top", fontsize=6, color="0.3")

    # one legend for both axes
    handles = [h for a in (ax, axg) for h in a.get_legend_handles_labels()[0]]
    ax.legend(handles=handles, loc="upper left")
    finish(fig, (ax,), "input compression", label, os.path.join(out, "fig_p1db.png"))


def fig_recovery(run, out, label):
    import recovery_post
    r = recovery_post.analyse(run)
    s, g_ref, figs = r["schedule"], r["figs"]["gain_probe_db"], r["figs"]
    t0 = s["t_end"]

    # the probe's gain against time from the burst's end
    fig, ax = plt.subplots()
    ax.axvspan((s["ton"] - t0) * 1e9, (s["toff"] + s["tr"] - t0) * 1e9, color="tab:red", alpha=0.08, lw=0,
               label=f"burst, {round(figs['burst_dbm']):d} dBm at {s['fb'] / 1e9:g} GHz")
    # Windows across an edge of the burst read its leakage, not the probe: left out.
    tc, gain, half = r["tc"], r["gain"].copy(), s["tw"] / 2
    for edge in (s["ton"], s["toff"]):
        gain[(tc + half > edge) & (tc - half < edge + s["tr"])] = float("nan")
    ax.plot((tc - t0) * 1e9, gain, label=f"probe gain, {round(figs['probe_dbm']):d} dBm at "
            f"{s['fp'] / 1e9:g} GHz, {s['tw'] * 1e9:g} ns Hann window")
    for d in (-recovery_post.DROP_DB, recovery_post.DROP_DB):
        ax.axhline(g_ref + d, color="0.5", ls=":", lw=0.8)
    hi = recovery_post.LIMIT_NS                  # an own row, so not in the locked limits
    ax.axvline(hi, color="0.4", ls="--", lw=0.8)
    ax.annotate(f"row recovery_ns {hi:g} ns", (hi, 0.05), xycoords=("data", "axes fraction"), ha="right",
                fontsize=6, color="0.3")
    ax.axvline(figs["recovery_ns"], color="tab:green", ls="--", lw=0.8)
    ax.annotate(f"within 1 dB after {figs['recovery_ns']:.2f} ns", (figs["recovery_ns"], 0.12),
                xycoords=("data", "axes fraction"), ha="left", fontsize=7, color="tab:green")
    ax.set_ylim(g_ref - figs["dip_db"] - 6, g_ref + 4)
    ax.set_xlabel("time from the burst's end (ns)")
    ax.set_ylabel("probe gain (dB)")
    finish(fig, (ax,), "gain recovery after a burst", label, os.path.join(out, "fig_recovery.png"))


# -- command line ------------------------------------------------------------

FIGS = {"sparams": fig_sparams, "noise": fig_nf, "p1db": fig_p1db, "recovery": fig_recovery}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet figures from a bench's run folder.")
    parser.add_argument("figure", choices=sorted(FIGS))
    parser.add_argument("run", help="the bench's run folder")
    parser.add_argument("out", help="folder for the PNG")
    parser.add_argument("--label", default="", help='what the curves are, e.g. "schematic, tt, 27 C"')
    args = parser.parse_args(argv)
    plt.rcParams.update(STYLE)
    try:
        os.makedirs(args.out, exist_ok=True)
        FIGS[args.figure](args.run, args.out, args.label)
    except (rfpost.PostError, OSError) as e:
        print(f"plot {args.figure}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
