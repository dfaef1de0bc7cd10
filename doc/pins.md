# Pad tolerance: sparams, noise, wired with +0 fF, +25 fF, +50 fF at RFIN

Every figure is extracted, with c_extra farads at RFIN beyond the fitted pad (lna_board's pad and ESD pair, and its series coil). Each cell is marked met or missed against the specification's limit where the figure has one.

Made by `make pins`, which ran these commands from the project's root:

    signoff sim signoff/ouruwb.toml sparams noise wired --corner ff,ff_slowrc,ss,x_slowhbt_fastrc_hot --at c_extra=0,25e-15,50e-15 --samples 0 -j 2 --out build/pins
    build/venv/bin/python tools/sweep.py pad build/pins --benches sparams,noise,wired --corners ff,ff_slowrc,ss,x_slowhbt_fastrc_hot --scales 0,25e-15,50e-15 --limits signoff/ouruwb.toml --command 'signoff sim signoff/ouruwb.toml sparams noise wired --corner ff,ff_slowrc,ss,x_slowhbt_fastrc_hot --at c_extra=0,25e-15,50e-15 --samples 0 -j 2 --out build/pins' --target pins --label extracted --record build/pins/record.md

| figure | limit | ff +0 fF | ff +25 fF | ff +50 fF | ff_slowrc +0 fF | ff_slowrc +25 fF | ff_slowrc +50 fF | ss +0 fF | ss +25 fF | ss +50 fF | x_slowhbt_fastrc_hot +0 fF | x_slowhbt_fastrc_hot +25 fF | x_slowhbt_fastrc_hot +50 fF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sparams.peak_s21_db | ≥ 9 dB | 12.1 met | 12.05 met | 12 met | 13.21 met | 13.16 met | 13.11 met | 10.7 met | 10.65 met | 10.6 met | 9.58 met | 9.53 met | 9.48 met |
| sparams.f_peak_ghz | none | 5.754 | 5.754 | 5.623 | 6.166 | 6.026 | 6.026 | 5.623 | 5.623 | 5.623 | 5.248 | 5.248 | 5.129 |
| sparams.flat_db | ≤ 3 dB | 2.02 met | 1.97 met | 1.92 met | 2.43 met | 2.37 met | 2.3 met | 2.73 met | 2.73 met | 2.74 met | 2.45 met | 2.47 met | 2.5 met |
| sparams.s11_max_db | ≤ -8 dB | -9.49 met | -8.85 met | -8.27 met | -10.25 met | -9.53 met | -8.87 met | -10.13 met | -9.52 met | -8.95 met | -9.02 met | -8.49 met | -8 met |
| sparams.s22_max_db | none | -5.12 | -5.12 | -5.12 | -5.9 | -5.9 | -5.9 | -6.27 | -6.27 | -6.27 | -5.45 | -5.45 | -5.45 |
| sparams.rej_1g8_db | ≥ 10 dB | 14.81 met | 14.82 met | 14.82 met | 13.53 met | 13.54 met | 13.53 met | 11.63 met | 11.62 met | 11.62 met | 13.2 met | 13.2 met | 13.2 met |
| sparams.mu_min | > 1 | 1.124 met | 1.124 met | 1.124 met | 1.108 met | 1.108 met | 1.108 met | 1.108 met | 1.108 met | 1.108 met | 1.124 met | 1.124 met | 1.124 met |
| sparams.f_mu_min_ghz | none | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| sparams.ic1_ratio | none | 10.08 | 10.08 | 10.08 | 10.35 | 10.35 | 10.35 | 10.17 | 10.17 | 10.17 | 9.9 | 9.9 | 9.9 |
| sparams.iref_ma | none | 0.39 | 0.39 | 0.39 | 0.39 | 0.39 | 0.39 | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 |
| sparams.ic1_ma | none | 3.92 | 3.92 | 3.92 | 4.02 | 4.02 | 4.02 | 6.07 | 6.07 | 6.07 | 5.9 | 5.9 | 5.9 |
| sparams.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| noise.nf_max_db | ≤ 5.5 dB | 2.97 met | 3 met | 3.02 met | 2.82 met | 2.83 met | 2.85 met | 5.13 met | 5.14 met | 5.15 met | 5.16 met | 5.19 met | 5.23 met |
| noise.nf_min_db | none | 2.19 | 2.21 | 2.23 | 2.14 | 2.14 | 2.15 | 3.75 | 3.76 | 3.78 | 3.86 | 3.89 | 3.92 |
| noise.f_nf_max_ghz | none | 3.5 | 3.5 | 3.5 | 3.5 | 3.5 | 3.5 | 8.5 | 8.5 | 8.5 | 8.5 | 8.5 | 8.5 |
| noise.ic1_ma | none | 3.92 | 3.92 | 3.92 | 4.02 | 4.02 | 4.02 | 6.07 | 6.07 | 6.07 | 5.9 | 5.9 | 5.9 |
| noise.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| wired.nf_max_db | ≤ 5.5 dB | 3.16 met | 3.18 met | 3.2 met | 3 met | 3.01 met | 3.03 met | 5.39 met | 5.4 met | 5.42 met | 5.43 met | 5.45 met | 5.49 met |
| wired.peak_s21_db | ≥ 9 dB | 11.86 met | 11.81 met | 11.76 met | 12.98 met | 12.93 met | 12.88 met | 10.42 met | 10.37 met | 10.32 met | 9.29 met | 9.24 met | 9.19 met |
| wired.flat_db | none | 2.02 | 1.97 | 1.92 | 2.44 | 2.37 | 2.31 | 2.71 | 2.71 | 2.72 | 2.42 | 2.44 | 2.46 |
| wired.s11_max_db | none | -9.93 | -9.25 | -8.63 | -10.74 | -9.97 | -9.27 | -10.62 | -9.97 | -9.38 | -9.45 | -8.89 | -8.37 |
| wired.rej_1g8_db | none | 14.65 | 14.66 | 14.66 | 13.39 | 13.39 | 13.39 | 11.47 | 11.46 | 11.46 | 13.03 | 13.03 | 13.03 |
| wired.mu_min | none | 1.124 | 1.124 | 1.124 | 1.108 | 1.108 | 1.108 | 1.108 | 1.108 | 1.108 | 1.124 | 1.124 | 1.124 |
| wired.ic1_ma | none | 3.92 | 3.92 | 3.92 | 4.02 | 4.02 | 4.02 | 6.07 | 6.07 | 6.07 | 5.9 | 5.9 | 5.9 |
| wired.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| wired.em_ratio_max | none | 0.448 | 0.448 | 0.448 | 0.449 | 0.449 | 0.449 | 0.675 | 0.675 | 0.675 | 0.668 | 0.668 | 0.668 |

0 of 96 judged cells missed their limit.
