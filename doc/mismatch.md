# Mismatch sweep: sparams at tt

Every figure is extracted, from 200 fixed-seed mismatch samples at tt with signoff's own seeds. Limits are the specification's rows. Sigma is the sample standard deviation, worst is the sample nearest its limit's failing side, and the yield is the share of samples that meet the limit.

Made by `make mismatch`, which ran these commands from the project's root:

    signoff sim signoff/ouruwb.toml sparams --corner tt --samples 200 -j 2 --out build/mismatch
    build/venv/bin/python tools/sweep.py mismatch build/mismatch --benches sparams --corners tt --samples 200 --command 'signoff sim signoff/ouruwb.toml sparams --corner tt --samples 200 -j 2 --out build/mismatch' --target mismatch --label extracted --record build/mismatch/record.md

| figure | count | min | mean | sigma | max | worst | limit | yield |
|---|---|---|---|---|---|---|---|---|
| sparams.peak_s21_db | 200 | 12.84 | 13.29 | 0.212 | 13.83 | 12.84 | ≥ 9 dB | 100.0 % (200 of 200) |
| sparams.f_peak_ghz | 200 | 5.623 | 5.859 | 0.0901 | 6.026 | n/a | none | n/a |
| sparams.flat_db | 200 | 1.88 | 2.0604 | 0.084 | 2.36 | 2.36 | ≤ 3 dB | 100.0 % (200 of 200) |
| sparams.s11_max_db | 200 | -9.58 | -9.3813 | 0.0841 | -9.13 | -9.13 | ≤ -8 dB | 100.0 % (200 of 200) |
| sparams.s22_max_db | 200 | -3.32 | -3.1199 | 0.0799 | -2.92 | n/a | none | n/a |
| sparams.rej_1g8_db | 200 | 13.22 | 13.571 | 0.13 | 13.92 | 13.22 | ≥ 10 dB | 100.0 % (200 of 200) |
| sparams.mu_min | 200 | 1.107 | 1.1099 | 0.00108 | 1.112 | 1.107 | > 1 | 100.0 % (200 of 200) |
| sparams.f_mu_min_ghz | 200 | 0.1 | 0.1 | 0 | 0.1 | n/a | none | n/a |
| sparams.ic1_ratio | 200 | 9.43 | 10.1 | 0.288 | 10.74 | n/a | none | n/a |
| sparams.iref_ma | 200 | 0.5 | 0.5 | 0 | 0.5 | n/a | none | n/a |
| sparams.ic1_ma | 200 | 4.71 | 5.0505 | 0.144 | 5.37 | n/a | none | n/a |
| sparams.bias_ok | 200 | 1 | 1 | 0 | 1 | n/a | none | n/a |

Every sample meets every limit.
