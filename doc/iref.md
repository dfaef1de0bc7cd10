# IREF sweep: sparams, p1db at ×0.95, ×1.05 of nominal IREF

Every figure is extracted, with IREF scaled by iref_scale at each corner. Each cell is marked met or missed against the specification's limit where the figure has one.

Made by `make iref`, which ran these commands from the project's root:

    signoff sim signoff/ouruwb.toml sparams p1db --corner ss,ff,ff_slowrc --at iref_scale=0.95,1.05 --samples 0 -j 2 --out build/iref
    build/venv/bin/python tools/sweep.py iref build/iref --benches sparams,p1db --corners ss,ff,ff_slowrc --scales 0.95,1.05 --command 'signoff sim signoff/ouruwb.toml sparams p1db --corner ss,ff,ff_slowrc --at iref_scale=0.95,1.05 --samples 0 -j 2 --out build/iref' --target iref --label extracted --record build/iref/record.md

| figure | limit | ss ×0.95 | ss ×1.05 | ff ×0.95 | ff ×1.05 | ff_slowrc ×0.95 | ff_slowrc ×1.05 |
|---|---|---|---|---|---|---|---|
| sparams.peak_s21_db | ≥ 9 dB | 12.1 met | 12.43 met | 13.8 met | 14.14 met | 14.65 met | 14.97 met |
| sparams.f_peak_ghz | none | 5.888 | 5.754 | 5.754 | 5.754 | 6.31 | 6.166 |
| sparams.flat_db | ≤ 3 dB | 2.26 met | 2.37 met | 2.28 met | 2.26 met | 2.52 met | 2.48 met |
| sparams.s11_max_db | ≤ -8 dB | -9.75 met | -9.87 met | -8.69 met | -8.62 met | -8.83 met | -8.72 met |
| sparams.s22_max_db | none | -3.47 | -3.36 | -2.88 | -2.78 | -3.14 | -3.04 |
| sparams.rej_1g8_db | ≥ 10 dB | 12.05 met | 11.85 met | 15.27 met | 15.07 met | 13.73 met | 13.5 met |
| sparams.mu_min | > 1 | 1.102 met | 1.102 met | 1.121 met | 1.113 met | 1.103 met | 1.102 met |
| sparams.f_mu_min_ghz | none | 0.1 | 0.1 | 0.1 | 28.84 | 0.1 | 0.1 |
| sparams.ic1_ratio | none | 9.81 | 9.83 | 10.11 | 10.12 | 10.33 | 10.36 |
| sparams.iref_ma | none | 0.57 | 0.63 | 0.37 | 0.41 | 0.37 | 0.41 |
| sparams.ic1_ma | none | 5.56 | 6.16 | 3.73 | 4.13 | 3.81 | 4.22 |
| sparams.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 |
| p1db.ip1db_dbm | ≥ -24 dBm | -17.86 met | -17.53 met | -22.07 met | -21.77 met | -22.37 met | -22.01 met |
| p1db.gain_6g_db | none | 12.05 | 12.36 | 13.72 | 14.05 | 14.55 | 14.88 |
| p1db.vce_max_v | ≤ 1.5 V | 1.139 met | 1.143 met | 1.242 met | 1.265 met | 1.251 met | 1.253 met |
| p1db.vce_dc_max_v | none | 0.956 | 0.975 | 1.078 | 1.074 | 1.069 | 1.064 |
| p1db.ic1_ma | none | 5.56 | 6.16 | 3.73 | 4.13 | 3.81 | 4.22 |
| p1db.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 |

0 of 42 judged cells missed their limit.
