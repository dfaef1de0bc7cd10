# IREF sweep: sparams, p1db at ×0.95, ×1.05 of nominal IREF

Every figure is extracted, with IREF scaled by iref_scale at each corner. Each cell is marked met or missed against the specification's limit where the figure has one.

Made by `make iref`, which ran these commands from the project's root:

    signoff sim signoff/ouruwb.toml sparams p1db --corner ss,ff,ff_slowrc --at iref_scale=0.95,1.05 --samples 0 -j 2 --out build/iref
    build/venv/bin/python tools/sweep.py iref build/iref --benches sparams,p1db --corners ss,ff,ff_slowrc --scales 0.95,1.05 --command 'signoff sim signoff/ouruwb.toml sparams p1db --corner ss,ff,ff_slowrc --at iref_scale=0.95,1.05 --samples 0 -j 2 --out build/iref' --target iref --label extracted --record build/iref/record.md

| figure | limit | ss ×0.95 | ss ×1.05 | ff ×0.95 | ff ×1.05 | ff_slowrc ×0.95 | ff_slowrc ×1.05 |
|---|---|---|---|---|---|---|---|
| sparams.peak_s21_db | ≥ 9 dB | 10.51 met | 10.88 met | 11.91 met | 12.27 met | 13.03 met | 13.38 met |
| sparams.f_peak_ghz | none | 5.754 | 5.623 | 5.888 | 5.754 | 6.166 | 6.026 |
| sparams.flat_db | ≤ 3 dB | 2.66 met | 2.79 met | 2.05 met | 2 met | 2.46 met | 2.41 met |
| sparams.s11_max_db | ≤ -8 dB | -10.02 met | -10.23 met | -9.45 met | -9.52 met | -10.25 met | -10.25 met |
| sparams.s22_max_db | none | -6.33 | -6.21 | -5.17 | -5.07 | -5.96 | -5.85 |
| sparams.rej_1g8_db | ≥ 10 dB | 11.74 met | 11.52 met | 14.94 met | 14.69 met | 13.66 met | 13.41 met |
| sparams.mu_min | > 1 | 1.108 met | 1.108 met | 1.124 met | 1.124 met | 1.108 met | 1.108 met |
| sparams.f_mu_min_ghz | none | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| sparams.ic1_ratio | none | 10.13 | 10.21 | 10.06 | 10.1 | 10.32 | 10.39 |
| sparams.iref_ma | none | 0.57 | 0.63 | 0.37 | 0.41 | 0.37 | 0.41 |
| sparams.ic1_ma | none | 5.74 | 6.39 | 3.71 | 4.12 | 3.81 | 4.24 |
| sparams.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 |
| p1db.ip1db_dbm | ≥ -24 dBm | -17.46 met | -17.06 met | -21.84 met | -21.54 met | -22.37 met | -22 met |
| p1db.gain_6g_db | none | 10.44 | 10.78 | 11.84 | 12.19 | 12.94 | 13.31 |
| p1db.vce_max_v | ≤ 1.5 V | 1.087 met | 1.117 met | 1.189 met | 1.193 met | 1.178 met | 1.202 met |
| p1db.vce_dc_max_v | none | 0.954 | 0.973 | 1.031 | 1.021 | 1.021 | 1.01 |
| p1db.ic1_ma | none | 5.74 | 6.39 | 3.71 | 4.12 | 3.81 | 4.24 |
| p1db.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 |

0 of 42 judged cells missed their limit.
