# IREF sweep: sparams, p1db at ×0.95, ×1.05 of nominal IREF

Every figure is extracted, with IREF scaled by iref_scale at each corner. Each cell is marked met or missed against the specification's limit where the figure has one.

Made by `make iref` on the tree of dc9f7b9 (the circuit of the margin change), which ran these commands from the project's root:

    signoff sim signoff/ouruwb.toml sparams p1db --corner ss,ff,ff_slowrc --at iref_scale=0.95,1.05 --samples 0 -j 2 --out build/iref
    build/venv/bin/python tools/sweep.py iref build/iref --benches sparams,p1db --corners ss,ff,ff_slowrc --scales 0.95,1.05 --command 'signoff sim signoff/ouruwb.toml sparams p1db --corner ss,ff,ff_slowrc --at iref_scale=0.95,1.05 --samples 0 -j 2 --out build/iref' --target iref --label extracted --record build/iref/record.md

| figure | limit | ss ×0.95 | ss ×1.05 | ff ×0.95 | ff ×1.05 | ff_slowrc ×0.95 | ff_slowrc ×1.05 |
|---|---|---|---|---|---|---|---|
| sparams.peak_s21_db | ≥ 9 dB | 10.91 met | 11.25 met | 12.15 met | 12.48 met | 13.25 met | 13.57 met |
| sparams.f_peak_ghz | none | 6.026 | 5.888 | 6.31 | 6.166 | 6.607 | 6.457 |
| sparams.flat_db | ≤ 3 dB | 2.24 met | 2.36 met | 2.17 met | 2.09 met | 2.65 met | 2.56 met |
| sparams.s11_max_db | ≤ -8 dB | -10.7 met | -10.81 met | -9.43 met | -9.36 met | -10.03 met | -9.87 met |
| sparams.s22_max_db | none | -5.93 | -5.82 | -4.54 | -4.46 | -5.6 | -5.5 |
| sparams.rej_1g8_db | ≥ 10 dB | 11.46 met | 11.22 met | 14.58 met | 14.31 met | 13.34 met | 13.06 met |
| sparams.mu_min | > 1 | 1.108 met | 1.108 met | 1.125 met | 1.124 met | 1.108 met | 1.108 met |
| sparams.f_mu_min_ghz | none | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| sparams.ic1_ratio | none | 9.97 | 10.03 | 9.85 | 9.87 | 10.07 | 10.11 |
| sparams.iref_ma | none | 0.57 | 0.63 | 0.37 | 0.41 | 0.37 | 0.41 |
| sparams.ic1_ma | none | 5.65 | 6.28 | 3.63 | 4.03 | 3.72 | 4.12 |
| sparams.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 |
| p1db.ip1db_dbm | ≥ -24 dBm | -18.17 met | -17.83 met | -22.41 met | -22.1 met | -22.87 met | -22.61 met |
| p1db.gain_6g_db | none | 10.86 | 11.21 | 12.06 | 12.41 | 13.07 | 13.43 |
| p1db.vce_max_v | ≤ 1.5 V | 1.088 met | 1.12 met | 1.165 met | 1.16 met | 1.169 met | 1.164 met |
| p1db.vce_dc_max_v | none | 0.952 | 0.971 | 1.125 | 1.123 | 1.125 | 1.122 |
| p1db.ic1_ma | none | 5.65 | 6.28 | 3.63 | 4.03 | 3.72 | 4.12 |
| p1db.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 |

0 of 42 judged cells missed their limit.
