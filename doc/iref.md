# IREF sweep: sparams, p1db at ×0.95, ×1.05 of nominal IREF

Every figure is schematic, with IREF scaled by iref_scale at each corner. Each cell is marked met or missed against the specification's limit where the figure has one.

Made by `make iref`, which ran these commands from the project's root:

    signoff sim signoff/ouruwb.toml sparams p1db --corner ss,ff,ff_slowrc --at iref_scale=0.95,1.05 --samples 0 --schematic -j 2 --out build/iref
    build/venv/bin/python tools/sweep.py iref build/iref --benches sparams,p1db --corners ss,ff,ff_slowrc --scales 0.95,1.05 --command 'signoff sim signoff/ouruwb.toml sparams p1db --corner ss,ff,ff_slowrc --at iref_scale=0.95,1.05 --samples 0 --schematic -j 2 --out build/iref' --target iref --record build/iref/record.md

| figure | limit | ss ×0.95 | ss ×1.05 | ff ×0.95 | ff ×1.05 | ff_slowrc ×0.95 | ff_slowrc ×1.05 |
|---|---|---|---|---|---|---|---|
| sparams.peak_s21_db | ≥ 9 dB | 13.03 met | 13.36 met | 14.67 met | 15 met | 15.49 met | 15.81 met |
| sparams.f_peak_ghz | none | 5.495 | 5.37 | 5.495 | 5.495 | 6.026 | 6.026 |
| sparams.flat_db | ≤ 3 dB | 2.21 met | 2.33 met | 2.12 met | 2.12 met | 2.31 met | 2.29 met |
| sparams.s11_max_db | ≤ -8 dB | -9.3 met | -9.57 met | -9.55 met | -9.16 met | -9.58 met | -9.18 met |
| sparams.s22_max_db | none | -3.52 | -3.41 | -2.93 | -2.83 | -3.19 | -3.09 |
| sparams.rej_1g8_db | ≥ 10 dB | 12.21 met | 12.01 met | 15.31 met | 15.1 met | 13.81 met | 13.59 met |
| sparams.mu_min | > 1 | 1.103 met | 1.102 met | 1.121 met | 1.121 met | 1.103 met | 1.103 met |
| sparams.f_mu_min_ghz | none | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| sparams.ic1_ratio | none | 9.75 | 9.77 | 9.97 | 9.97 | 10.18 | 10.2 |
| sparams.iref_ma | none | 0.57 | 0.63 | 0.37 | 0.41 | 0.37 | 0.41 |
| sparams.ic1_ma | none | 5.53 | 6.12 | 3.68 | 4.07 | 3.76 | 4.16 |
| sparams.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 |
| p1db.ip1db_dbm | ≥ -24 dBm | -18.23 met | -17.89 met | -22.45 met | -22.14 met | -22.73 met | -22.43 met |
| p1db.gain_6g_db | none | 12.91 | 13.21 | 14.54 | 14.86 | 15.41 | 15.74 |
| p1db.vce_max_v | ≤ 1.5 V | 1.133 met | 1.165 met | 1.259 met | 1.262 met | 1.269 met | 1.272 met |
| p1db.vce_dc_max_v | none | 0.957 | 0.976 | 1.081 | 1.077 | 1.071 | 1.066 |
| p1db.ic1_ma | none | 5.53 | 6.12 | 3.68 | 4.07 | 3.76 | 4.16 |
| p1db.bias_ok | none | 1 | 1 | 1 | 1 | 1 | 1 |

0 of 42 judged cells missed their limit.
