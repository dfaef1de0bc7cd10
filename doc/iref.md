# IREF sweep: sparams, p1db at ×0.95, ×1.05 of nominal IREF

Every figure is extracted, with IREF scaled by iref_scale at each corner. Each cell is marked met or missed against the specification's limit where the figure has one.

Made by `make iref`, which ran these commands from the project's root:

    signoff sim signoff/ouruwb.toml sparams p1db --corner ss,ff,ff_slowrc --at iref_scale=0.95,1.05 --samples 0 -j 2 --out build/iref
    build/venv/bin/python tools/sweep.py iref build/iref --benches sparams,p1db --corners ss,ff,ff_slowrc --scales 0.95,1.05 --command 'signoff sim signoff/ouruwb.toml sparams p1db --corner ss,ff,ff_slowrc --at iref_scale=0.95,1.05 --samples 0 -j 2 --out build/iref' --target iref --label extracted --record build/iref/record.md

| figure | limit | ss ×0.95 | ss ×1.05 | ff ×0.95 | ff ×1.05 | ff_slowrc ×0.95 | ff_slowrc ×1.05 |
|---|---|---|---|---|---|---|---|
| sparams.peak_s21_db | ≥ 9 dB | 12.03 met | 12.36 met | 13.73 met | 14.07 met | 14.57 met | 14.88 met |
| sparams.f_peak_ghz | none | 5.754 | 5.754 | 5.754 | 5.754 | 6.31 | 6.166 |
| sparams.flat_db | ≤ 3 dB | 2.29 met | 2.4 met | 2.34 met | 2.32 met | 2.57 met | 2.53 met |
| sparams.s11_max_db | ≤ -8 dB | -9.68 met | -9.83 met | -8.87 met | -8.84 met | -9.06 met | -8.99 met |
| sparams.s22_max_db | none | -3.47 | -3.36 | -2.88 | -2.78 | -3.14 | -3.04 |
| sparams.rej_1g8_db | ≥ 10 dB | 12.18 met | 11.99 met | 15.47 met | 15.28 met | 13.92 met | 13.7 met |
| sparams.mu_min | > 1 | 1.102 met | 1.102 met | 1.121 met | 1.121 met | 1.103 met | 1.102 met |
| sparams.f_mu_min_ghz | none | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| sparams.ic1_ratio | none | 9.71 | 9.72 | 9.87 | 9.87 | 10.09 | 10.1 |
| sparams.iref_ma | none | 0.57 | 0.63 | 0.37 | 0.41 | 0.37 | 0.41 |
| sparams.ic1_ma | none | 5.5 | 6.09 | 3.64 | 4.03 | 3.72 | 4.12 |
| sparams.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 |
| p1db.ip1db_dbm | ≥ -24 dBm | -17.78 met | -17.43 met | -21.98 met | -21.7 met | -22.26 met | -21.92 met |
| p1db.gain_6g_db | none | 11.97 | 12.29 | 13.65 | 13.98 | 14.47 | 14.8 |
| p1db.vce_max_v | ≤ 1.5 V | 1.137 met | 1.141 met | 1.26 met | 1.264 met | 1.249 met | 1.274 met |
| p1db.vce_dc_max_v | none | 0.955 | 0.973 | 1.079 | 1.075 | 1.07 | 1.066 |
| p1db.ic1_ma | none | 5.5 | 6.09 | 3.64 | 4.03 | 3.72 | 4.12 |
| p1db.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 |

0 of 42 judged cells missed their limit.
