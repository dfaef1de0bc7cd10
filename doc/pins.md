# Pad tolerance: sparams, noise, wired with +0 fF, +25 fF, +50 fF at RFIN

Every figure is extracted, with c_extra farads at RFIN beyond the fitted pad (lna_board's pad and ESD pair, and its series coil). Each cell is marked met or missed against the specification's limit where the figure has one.

Made by `make pins` on the tree of dc9f7b9 (the circuit of the margin change), which ran these commands from the project's root:

    signoff sim signoff/ouruwb.toml sparams noise wired --corner ff,ff_slowrc,ss,x_slowhbt_fastrc_hot --at c_extra=0,25e-15,50e-15 --samples 0 -j 2 --out build/pins
    build/venv/bin/python tools/sweep.py pad build/pins --benches sparams,noise,wired --corners ff,ff_slowrc,ss,x_slowhbt_fastrc_hot --scales 0,25e-15,50e-15 --limits signoff/ouruwb.toml --command 'signoff sim signoff/ouruwb.toml sparams noise wired --corner ff,ff_slowrc,ss,x_slowhbt_fastrc_hot --at c_extra=0,25e-15,50e-15 --samples 0 -j 2 --out build/pins' --target pins --label extracted --record build/pins/record.md

| figure | limit | ff +0 fF | ff +25 fF | ff +50 fF | ff_slowrc +0 fF | ff_slowrc +25 fF | ff_slowrc +50 fF | ss +0 fF | ss +25 fF | ss +50 fF | x_slowhbt_fastrc_hot +0 fF | x_slowhbt_fastrc_hot +25 fF | x_slowhbt_fastrc_hot +50 fF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sparams.peak_s21_db | ≥ 9 dB | 12.33 met | 12.27 met | 12.21 met | 13.42 met | 13.36 met | 13.29 met | 11.09 met | 11.03 met | 10.97 met | 9.99 met | 9.93 met | 9.87 met |
| sparams.f_peak_ghz | none | 6.166 | 6.166 | 6.026 | 6.607 | 6.457 | 6.457 | 6.026 | 5.888 | 5.888 | 5.623 | 5.623 | 5.495 |
| sparams.flat_db | ≤ 3 dB; ≤ 2.8 dB | 2.13 met | 2.06 met | 1.99 met | 2.6 met | 2.52 met | 2.44 met | 2.3 met | 2.3 met | 2.29 met | 2.22 met | 2.23 met | 2.23 met |
| sparams.s11_max_db | ≤ -8 dB | -9.4 met | -8.79 met | -8.22 met | -9.95 met | -9.27 met | -8.64 met | -10.76 met | -10.07 met | -9.45 met | -9.62 met | -9.03 met | -8.5 met |
| sparams.s22_max_db | none | -4.5 | -4.5 | -4.49 | -5.55 | -5.54 | -5.54 | -5.87 | -5.87 | -5.86 | -4.76 | -4.76 | -4.75 |
| sparams.rej_1g8_db | ≥ 10 dB | 14.44 met | 14.44 met | 14.43 met | 13.2 met | 13.18 met | 13.17 met | 11.34 met | 11.33 met | 11.32 met | 12.9 met | 12.89 met | 12.88 met |
| sparams.mu_min | > 1 | 1.124 met | 1.124 met | 1.124 met | 1.108 met | 1.108 met | 1.108 met | 1.108 met | 1.108 met | 1.108 met | 1.124 met | 1.124 met | 1.124 met |
| sparams.f_mu_min_ghz | none | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| sparams.ic1_ratio | none | 9.86 | 9.86 | 9.86 | 10.09 | 10.09 | 10.09 | 10 | 10 | 10 | 9.74 | 9.74 | 9.74 |
| sparams.iref_ma | none | 0.39 | 0.39 | 0.39 | 0.39 | 0.39 | 0.39 | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 |
| sparams.ic1_ma | none | 3.83 | 3.83 | 3.83 | 3.92 | 3.92 | 3.92 | 5.97 | 5.97 | 5.97 | 5.81 | 5.81 | 5.81 |
| sparams.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| noise.nf_max_db | ≤ 5.5 dB | 2.82 met | 2.84 met | 2.86 met | 2.72 met | 2.73 met | 2.74 met | 4.95 met | 4.95 met | 4.96 met | 4.94 met | 4.95 met | 4.97 met |
| noise.nf_min_db | none | 2.15 | 2.16 | 2.17 | 2.11 | 2.11 | 2.12 | 3.64 | 3.65 | 3.66 | 3.73 | 3.75 | 3.78 |
| noise.f_nf_max_ghz | none | 3.5 | 3.5 | 3.5 | 8.5 | 8.5 | 8.5 | 8.5 | 8.5 | 8.5 | 8.5 | 8.5 | 8.5 |
| noise.ic1_ma | none | 3.83 | 3.83 | 3.83 | 3.92 | 3.92 | 3.92 | 5.97 | 5.97 | 5.97 | 5.81 | 5.81 | 5.81 |
| noise.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| wired.nf_max_db | ≤ 5.3 dB; ≤ 5.5 dB (ss only) | 3 met | 3.01 met | 3.03 met | 2.92 met | 2.92 met | 2.93 met | 5.22 met | 5.22 met | 5.22 met | 5.2 met | 5.21 met | 5.23 met |
| wired.peak_s21_db | ≥ 9.5 dB | 12.1 met | 12.04 met | 11.98 met | 13.2 met | 13.14 met | 13.08 met | 10.82 met | 10.77 met | 10.71 met | 9.72 met | 9.66 met | 9.6 met |
| wired.flat_db | none | 2.13 | 2.06 | 2 | 2.61 | 2.54 | 2.45 | 2.31 | 2.31 | 2.3 | 2.22 | 2.23 | 2.23 |
| wired.s11_max_db | none | -9.88 | -9.23 | -8.62 | -10.48 | -9.76 | -9.08 | -11.35 | -10.61 | -9.95 | -10.12 | -9.49 | -8.92 |
| wired.rej_1g8_db | none | 14.3 | 14.29 | 14.28 | 13.06 | 13.05 | 13.04 | 11.18 | 11.18 | 11.17 | 12.73 | 12.73 | 12.72 |
| wired.mu_min | none | 1.124 | 1.124 | 1.124 | 1.108 | 1.108 | 1.108 | 1.108 | 1.108 | 1.108 | 1.124 | 1.124 | 1.124 |
| wired.ic1_ma | none | 3.83 | 3.83 | 3.83 | 3.92 | 3.92 | 3.92 | 5.97 | 5.97 | 5.97 | 5.81 | 5.81 | 5.81 |
| wired.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| wired.em_ratio_max | none | 0.436 | 0.436 | 0.436 | 0.436 | 0.436 | 0.436 | 0.663 | 0.663 | 0.663 | 0.656 | 0.656 | 0.656 |

0 of 96 judged cells missed their limit.
