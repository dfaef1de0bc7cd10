#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# review_noise_post.py  NF's breakdown by element, from .noise's generators
# ----------------------------------------------------------------------------
# ngspice prints each generator's output noise density (V/sqrt(Hz)) beside the
# device's total; the totals add in power to onoise_spectrum. The source is
# noiseless in the deck, so its share is 4 k T0 Rs times the gain, with the gain
# from onoise / inoise. An element's cost is NF less NF without its noise.
# Elements of the extraction (xdut.xN) are named by model and nets from the
# run's cells.spice, and the instances of one device (the same model on the
# same nets) are summed: Q1's sixteen units are one line. The table goes to
# breakdown.txt in the run folder; the figures are the costs, largest first.
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rfpost  # noqa: E402

TOP = 12   # elements listed


def read_values(path):
    values = {}
    with open(path) as f:
        for line in f:
            if "=" not in line:
                continue
            name, value = line.rsplit("=", 1)
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise rfpost.PostError(f"{path}: unparsed line {line.strip()!r}")
    for need in ("inoise_spectrum", "onoise_spectrum"):
        if need not in values:
            raise rfpost.PostError(f"{path}: no {need}")
    return values


def device_totals(values):
    """Each device's own total: a generator name with no longer name built on it."""
    names = [n for n in values if n.startswith("onoise_") and n != "onoise_spectrum"]
    totals = {}
    for n in names:
        if any(o != n and (o.startswith(n + "_") or o.startswith(n + " ")) for o in names):
            totals[n] = values[n] ** 2
    for n in names:
        if not any(n.startswith(t + "_") or n.startswith(t + " ") for t in totals) and n not in totals:
            totals[n] = values[n] ** 2
    return totals


def extracted_names(run):
    """xdut.xN -> 'model(net,net,...)' from the run's cells.spice, where there is one."""
    path = os.path.join(run, "cells.spice")
    names = {}
    if not os.path.exists(path):
        return names
    with open(path) as f:
        for line in f:
            parts = line.split()
            if not parts or not parts[0].upper().startswith("X"):
                continue
            fields = [p for p in parts[1:] if "=" not in p]
            model, nets = fields[-1], fields[:-1]
            if model.lower() in ("npn13g2", "rppd", "rsil"):
                nets = nets[:3] if model.lower() == "npn13g2" else nets[:2]
                names[parts[0].lower()] = f"{model.lower()}({','.join(n.lower() for n in nets)})"
    return names


def element(name, extracted):
    body = re.sub(r"^onoise_[a-z]+\.", "", name)
    m = re.match(r"xdut\.(x\d+)\.", body)
    if m and m.group(1) in extracted:
        return extracted[m.group(1)]
    body = re.sub(r"\.(qnpn13g2|rsub|rt|nr1|r1|l1|diodevss_2kv|diodevdd_2kv|dsub_2kv)$", "", body)
    # the instances of a schematic device: xq1a..xq1p, xq4a.., xqra.., xrsta..
    return re.sub(r"^(xdut\.x\w+\.x(?:q1|q2|q4|r4|qr|rst|ru|csup))[a-z]$", r"\1*", body)


def figures(run):
    values = read_values(os.path.join(run, "contributions.txt"))
    totals = device_totals(values)
    onoise = values["onoise_spectrum"] ** 2
    added = sum(totals.values())
    if not 0.98 < added / onoise < 1.02:
        raise rfpost.PostError(f"the generators add to {added:.4g} V^2/Hz, not onoise {onoise:.4g}")
    gain2 = onoise / values["inoise_spectrum"] ** 2
    source = 4.0 * rfpost.K_BOLTZMANN * rfpost.T0_K * rfpost.RS_OHM * gain2
    nf = 10 * math.log10(1 + added / source)
    extracted = extracted_names(run)
    groups = {}
    for n, v in totals.items():
        key = element(n, extracted)
        groups[key] = groups.get(key, 0.0) + v
    lines = [f"nf_db = {nf:.3f}"]
    table = [f"NF {nf:.3f} dB; each element's share of the added noise and NF less NF without it",
             f"{'element':44s} {'share %':>8s} {'cost dB':>8s}"]
    ranked = sorted(groups.items(), key=lambda kv: -kv[1])
    for k, (name, v) in enumerate(ranked[:TOP], 1):
        cost = nf - 10 * math.log10(1 + (added - v) / source)
        lines.append(f"cost_{k}_db = {cost:.3f}")
        table.append(f"{name:44s} {100 * v / added:8.1f} {cost:8.3f}")
    with open(os.path.join(run, "breakdown.txt"), "w") as f:
        f.write("\n".join(table) + "\n")
    return lines


if __name__ == "__main__":
    sys.exit(rfpost.run_post("review_noise_post", figures))
