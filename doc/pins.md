# Pad tolerance: sparams, noise, wired with +0 fF, +25 fF, +50 fF at RFIN

Every figure is extracted, with c_extra farads at RFIN beyond the fitted pad (lna_board's pad and ESD pair, and its series coil). Each cell is marked met or missed against the specification's limit where the figure has one.

Made by `make pins`, which ran these commands from the project's root:

    signoff sim signoff/ouruwb.toml sparams noise wired --corner ff,ff_slowrc,ss,x_slowhbt_fastrc_hot --at c_extra=0,25e-15,50e-15 --samples 0 -j 2 --out build/pins
    build/venv/bin/python tools/sweep.py pad build/pins --benches sparams,noise,wired --corners ff,ff_slowrc,ss,x_slowhbt_fastrc_hot --scales 0,25e-15,50e-15 --limits signoff/ouruwb.toml --command 'signoff sim signoff/ouruwb.toml sparams noise wired --corner ff,ff_slowrc,ss,x_slowhbt_fastrc_hot --at c_extra=0,25e-15,50e-15 --samples 0 -j 2 --out build/pins' --target pins --label extracted --record build/pins/record.md

| figure | limit | ff +0 fF | ff +25 fF | ff +50 fF | ff_slowrc +0 fF | ff_slowrc +25 fF | ff_slowrc +50 fF | ss +0 fF | ss +25 fF | ss +50 fF | x_slowhbt_fastrc_hot +0 fF | x_slowhbt_fastrc_hot +25 fF | x_slowhbt_fastrc_hot +50 fF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sparams.peak_s21_db | ≥ 9 dB | 13.06 met | 13.01 met | 12.96 met | 13.95 met | 13.9 met | 13.84 met | 11.43 met | 11.38 met | 11.32 met | 10.52 met | 10.46 met | 10.4 met |
| sparams.f_peak_ghz | none | 6.026 | 6.026 | 5.888 | 6.457 | 6.457 | 6.31 | 5.888 | 5.888 | 5.754 | 5.623 | 5.495 | 5.495 |
| sparams.flat_db | ≤ 3 dB | 2.29 met | 2.24 met | 2.19 met | 2.52 met | 2.45 met | 2.38 met | 2.08 met | 2.08 met | 2.09 met | 2.19 met | 2.21 met | 2.23 met |
| sparams.s11_max_db | ≤ -8 dB | -9.81 met | -9.14 met | -8.53 met | -10.49 met | -9.74 met | -9.07 met | -10.62 met | -9.96 met | -9.35 met | -9.49 met | -8.92 met | -8.39 met |
| sparams.s22_max_db | none | -2.8 | -2.8 | -2.8 | -3.07 | -3.07 | -3.07 | -3.34 | -3.34 | -3.34 | -3.05 | -3.05 | -3.05 |
| sparams.rej_1g8_db | ≥ 10 dB | 15.12 met | 15.12 met | 15.12 met | 13.51 met | 13.51 met | 13.5 met | 11.62 met | 11.61 met | 11.6 met | 13.49 met | 13.49 met | 13.48 met |
| sparams.mu_min | > 1 | 1.121 met | 1.121 met | 1.121 met | 1.103 met | 1.103 met | 1.103 met | 1.103 met | 1.103 met | 1.103 met | 1.121 met | 1.121 met | 1.121 met |
| sparams.f_mu_min_ghz | none | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| sparams.ic1_ratio | none | 10.07 | 10.07 | 10.07 | 10.35 | 10.35 | 10.35 | 10.16 | 10.16 | 10.16 | 9.88 | 9.88 | 9.88 |
| sparams.iref_ma | none | 0.39 | 0.39 | 0.39 | 0.39 | 0.39 | 0.39 | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 | 0.6 |
| sparams.ic1_ma | none | 3.91 | 3.91 | 3.91 | 4.02 | 4.02 | 4.02 | 6.06 | 6.06 | 6.06 | 5.89 | 5.89 | 5.89 |
| sparams.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| noise.nf_max_db | ≤ 5.5 dB | 2.94 met | 2.96 met | 2.99 met | 2.8 met | 2.81 met | 2.83 met | 5.13 met | 5.13 met | 5.15 met | 5.13 met | 5.16 met | 5.19 met |
| noise.nf_min_db | none | 2.18 | 2.19 | 2.21 | 2.12 | 2.13 | 2.14 | 3.71 | 3.73 | 3.75 | 3.82 | 3.84 | 3.87 |
| noise.f_nf_max_ghz | none | 3.5 | 3.5 | 3.5 | 8.5 | 8.5 | 8.5 | 8.5 | 8.5 | 8.5 | 8.5 | 8.5 | 8.5 |
| noise.ic1_ma | none | 3.91 | 3.91 | 3.91 | 4.02 | 4.02 | 4.02 | 6.06 | 6.06 | 6.06 | 5.89 | 5.89 | 5.89 |
| noise.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| wired.nf_max_db | ≤ 5.5 dB | 3.12 met | 3.15 met | 3.17 met | 3 met | 3.01 met | 3.02 met | 5.39 met | 5.4 met | 5.41 met | 5.4 met | 5.42 met | 5.45 met |
| wired.peak_s21_db | ≥ 9 dB | 12.83 met | 12.79 met | 12.73 met | 13.74 met | 13.69 met | 13.63 met | 11.17 met | 11.12 met | 11.06 met | 10.25 met | 10.19 met | 10.13 met |
| wired.flat_db | none | 2.3 | 2.25 | 2.19 | 2.54 | 2.47 | 2.4 | 2.07 | 2.07 | 2.07 | 2.18 | 2.19 | 2.2 |
| wired.s11_max_db | none | -10.25 | -9.55 | -8.9 | -10.98 | -10.19 | -9.47 | -11.13 | -10.42 | -9.78 | -9.93 | -9.32 | -8.77 |
| wired.rej_1g8_db | none | 14.98 | 14.98 | 14.98 | 13.39 | 13.38 | 13.37 | 11.47 | 11.47 | 11.46 | 13.34 | 13.34 | 13.33 |
| wired.mu_min | none | 1.121 | 1.121 | 1.121 | 1.103 | 1.103 | 1.103 | 1.103 | 1.103 | 1.103 | 1.121 | 1.121 | 1.121 |
| wired.ic1_ma | none | 3.91 | 3.91 | 3.91 | 4.02 | 4.02 | 4.02 | 6.06 | 6.06 | 6.06 | 5.89 | 5.89 | 5.89 |
| wired.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| wired.em_ratio_max | none | 0.452 | 0.452 | 0.452 | 0.454 | 0.454 | 0.454 | 0.68 | 0.68 | 0.68 | 0.672 | 0.672 | 0.672 |

0 of 96 judged cells missed their limit.
