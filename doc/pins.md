# Pad tolerance: sparams, noise, wired with +0 fF, +25 fF, +50 fF at RFIN

Every figure is extracted, with c_extra farads at RFIN beyond the fitted pad (lna_board's pad and ESD pair, and its series coil). Each cell is marked met or missed against the specification's limit where the figure has one.

Made by `make pins`, which ran these commands from the project's root:

    signoff sim signoff/ouruwb.toml sparams noise wired --corner ff,ff_slowrc,ss,x_slowhbt_fastrc_hot --at c_extra=0,25e-15,50e-15 --samples 0 -j 2 --out build/pins
    build/venv/bin/python tools/sweep.py pad build/pins --benches sparams,noise,wired --corners ff,ff_slowrc,ss,x_slowhbt_fastrc_hot --scales 0,25e-15,50e-15 --limits signoff/ouruwb.toml --command 'signoff sim signoff/ouruwb.toml sparams noise wired --corner ff,ff_slowrc,ss,x_slowhbt_fastrc_hot --at c_extra=0,25e-15,50e-15 --samples 0 -j 2 --out build/pins' --target pins --label extracted --record build/pins/record.md

| figure | limit | ff +0 fF | ff +25 fF | ff +50 fF | ff_slowrc +0 fF | ff_slowrc +25 fF | ff_slowrc +50 fF | ss +0 fF | ss +25 fF | ss +50 fF | x_slowhbt_fastrc_hot +0 fF | x_slowhbt_fastrc_hot +25 fF | x_slowhbt_fastrc_hot +50 fF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sparams.peak_s21_db | ≥ 9 dB | 12.19 met | 12.13 met | 12.08 met | 13.31 met | 13.26 met | 13.21 met | 10.87 met | 10.81 met | 10.76 met | 9.7 met | 9.65 met | 9.59 met |
| sparams.f_peak_ghz | none | 6.166 | 6.026 | 6.026 | 6.31 | 6.31 | 6.166 | 5.888 | 5.754 | 5.754 | 5.495 | 5.495 | 5.37 |
| sparams.flat_db | ≤ 3 dB | 2.36 met | 2.31 met | 2.25 met | 2.8 met | 2.73 met | 2.66 met | 2.66 met | 2.67 met | 2.68 met | 2.35 met | 2.38 met | 2.4 met |
| sparams.s11_max_db | ≤ -8 dB | -9.44 met | -8.78 met | -8.18 met | -10 met | -9.27 met | -8.61 met | -10.29 met | -9.64 met | -9.04 met | -9.25 met | -8.68 met | -8.16 met |
| sparams.s22_max_db | none | -5.14 | -5.14 | -5.14 | -5.93 | -5.94 | -5.94 | -6.29 | -6.29 | -6.29 | -5.47 | -5.47 | -5.46 |
| sparams.rej_1g8_db | ≥ 10 dB | 15.18 met | 15.18 met | 15.18 met | 13.94 met | 13.94 met | 13.93 met | 11.99 met | 11.98 met | 11.98 met | 13.52 met | 13.51 met | 13.51 met |
| sparams.mu_min | > 1 | 1.124 met | 1.124 met | 1.124 met | 1.108 met | 1.108 met | 1.108 met | 1.108 met | 1.108 met | 1.108 met | 1.124 met | 1.124 met | 1.124 met |
| sparams.f_mu_min_ghz | none | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| sparams.ic1_ratio | none | 9.85 | 9.85 | 9.85 | 10.08 | 10.08 | 10.08 | 9.99 | 9.99 | 9.99 | 9.74 | 9.74 | 9.74 |
| sparams.iref_ma | none | 0.39 | 0.39 | 0.39 | 0.39 | 0.39 | 0.39 | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 |
| sparams.ic1_ma | none | 3.82 | 3.82 | 3.82 | 3.91 | 3.91 | 3.91 | 5.96 | 5.96 | 5.96 | 5.81 | 5.81 | 5.81 |
| sparams.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| noise.nf_max_db | ≤ 5.5 dB | 2.99 met | 3.02 met | 3.04 met | 2.84 met | 2.85 met | 2.87 met | 5.09 met | 5.1 met | 5.12 met | 5.13 met | 5.16 met | 5.19 met |
| noise.nf_min_db | none | 2.19 | 2.21 | 2.22 | 2.14 | 2.15 | 2.15 | 3.72 | 3.74 | 3.76 | 3.83 | 3.86 | 3.89 |
| noise.f_nf_max_ghz | none | 3.5 | 3.5 | 3.5 | 3.5 | 3.5 | 3.5 | 8.5 | 8.5 | 8.5 | 8.5 | 8.5 | 8.5 |
| noise.ic1_ma | none | 3.82 | 3.82 | 3.82 | 3.91 | 3.91 | 3.91 | 5.96 | 5.96 | 5.96 | 5.81 | 5.81 | 5.81 |
| noise.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| wired.nf_max_db | ≤ 5.5 dB | 3.17 met | 3.2 met | 3.22 met | 3.02 met | 3.03 met | 3.05 met | 5.36 met | 5.37 met | 5.38 met | 5.39 met | 5.42 met | 5.45 met |
| wired.peak_s21_db | ≥ 9 dB | 11.95 met | 11.9 met | 11.84 met | 13.09 met | 13.04 met | 12.98 met | 10.59 met | 10.54 met | 10.49 met | 9.42 met | 9.37 met | 9.31 met |
| wired.flat_db | none | 2.36 | 2.3 | 2.25 | 2.8 | 2.74 | 2.67 | 2.66 | 2.67 | 2.68 | 2.34 | 2.36 | 2.38 |
| wired.s11_max_db | none | -9.87 | -9.18 | -8.54 | -10.49 | -9.71 | -9.01 | -10.8 | -10.1 | -9.47 | -9.69 | -9.09 | -8.54 |
| wired.rej_1g8_db | none | 15.03 | 15.03 | 15.03 | 13.79 | 13.8 | 13.79 | 11.83 | 11.83 | 11.82 | 13.35 | 13.35 | 13.34 |
| wired.mu_min | none | 1.124 | 1.124 | 1.124 | 1.108 | 1.108 | 1.108 | 1.108 | 1.108 | 1.108 | 1.124 | 1.124 | 1.124 |
| wired.ic1_ma | none | 3.82 | 3.82 | 3.82 | 3.91 | 3.91 | 3.91 | 5.96 | 5.96 | 5.96 | 5.81 | 5.81 | 5.81 |
| wired.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| wired.em_ratio_max | none | 0.436 | 0.436 | 0.436 | 0.435 | 0.435 | 0.435 | 0.663 | 0.663 | 0.663 | 0.656 | 0.656 | 0.656 |

0 of 96 judged cells missed their limit.
