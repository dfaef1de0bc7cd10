# IREF sweep: sparams, p1db at ×0.95, ×1.05 of nominal IREF

Every figure is extracted, with IREF scaled by iref_scale at each corner. Each cell is marked met or missed against the specification's limit where the figure has one.

Made by `make iref`, which ran these commands from the project's root:

    signoff sim signoff/ouruwb.toml sparams p1db --corner ss,ff,ff_slowrc --at iref_scale=0.95,1.05 --samples 0 -j 2 --out build/iref
    build/venv/bin/python tools/sweep.py iref build/iref --benches sparams,p1db --corners ss,ff,ff_slowrc --scales 0.95,1.05 --command 'signoff sim signoff/ouruwb.toml sparams p1db --corner ss,ff,ff_slowrc --at iref_scale=0.95,1.05 --samples 0 -j 2 --out build/iref' --target iref --label extracted --record build/iref/record.md

| figure | limit | ss ×0.95 | ss ×1.05 | ff ×0.95 | ff ×1.05 | ff_slowrc ×0.95 | ff_slowrc ×1.05 |
|---|---|---|---|---|---|---|---|
| sparams.peak_s21_db | ≥ 9 dB | 10.67 met | 11.04 met | 12.01 met | 12.35 met | 13.13 met | 13.48 met |
| sparams.f_peak_ghz | none | 5.888 | 5.754 | 6.166 | 6.026 | 6.31 | 6.31 |
| sparams.flat_db | ≤ 3 dB | 2.6 met | 2.72 met | 2.39 met | 2.34 met | 2.83 met | 2.77 met |
| sparams.s11_max_db | ≤ -8 dB | -10.19 met | -10.39 met | -9.42 met | -9.45 met | -10.02 met | -9.98 met |
| sparams.s22_max_db | none | -6.35 | -6.23 | -5.19 | -5.09 | -6 | -5.88 |
| sparams.rej_1g8_db | ≥ 10 dB | 12.1 met | 11.88 met | 15.31 met | 15.06 met | 14.06 met | 13.81 met |
| sparams.mu_min | > 1 | 1.108 met | 1.108 met | 1.125 met | 1.124 met | 1.108 met | 1.108 met |
| sparams.f_mu_min_ghz | none | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| sparams.ic1_ratio | none | 9.96 | 10.03 | 9.83 | 9.86 | 10.06 | 10.1 |
| sparams.iref_ma | none | 0.57 | 0.63 | 0.37 | 0.41 | 0.37 | 0.41 |
| sparams.ic1_ma | none | 5.65 | 6.28 | 3.63 | 4.02 | 3.71 | 4.12 |
| sparams.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 |
| p1db.ip1db_dbm | ≥ -24 dBm | -17.85 met | -17.53 met | -22.22 met | -21.92 met | -22.78 met | -22.5 met |
| p1db.gain_6g_db | none | 10.62 | 10.98 | 11.92 | 12.28 | 13.01 | 13.38 |
| p1db.vce_max_v | ≤ 1.5 V | 1.082 met | 1.112 met | 1.158 met | 1.168 met | 1.161 met | 1.156 met |
| p1db.vce_dc_max_v | none | 0.951 | 0.97 | 1.125 | 1.123 | 1.125 | 1.122 |
| p1db.ic1_ma | none | 5.65 | 6.28 | 3.63 | 4.02 | 3.71 | 4.12 |
| p1db.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 |

0 of 42 judged cells missed their limit.
