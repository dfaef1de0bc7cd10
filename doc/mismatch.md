# Mismatch sweep: sparams at tt

Every figure is schematic, from 200 fixed-seed mismatch samples at tt with signoff's own seeds. Limits are the specification's rows. Sigma is the sample standard deviation, worst is the sample nearest its limit's failing side, and the yield is the share of samples that meet the limit.

Made by `make mismatch`, which ran these commands from the project's root:

    signoff sim signoff/ouruwb.toml sparams --corner tt --samples 200 --schematic -j 2 --out build/mismatch
    build/venv/bin/python tools/sweep.py mismatch build/mismatch --benches sparams --corners tt --samples 200 --command 'signoff sim signoff/ouruwb.toml sparams --corner tt --samples 200 --schematic -j 2 --out build/mismatch' --target mismatch --record build/mismatch/record.md

| figure | count | min | mean | sigma | max | worst | limit | yield |
|---|---|---|---|---|---|---|---|---|
| sparams.peak_s21_db | 200 | 13.44 | 14.176 | 0.21 | 14.69 | 13.44 | ≥ 9 dB | 100.0 % (200 of 200) |
| sparams.f_peak_ghz | 200 | 5.37 | 5.5427 | 0.0899 | 5.754 | n/a | none | n/a |
| sparams.flat_db | 200 | 1.74 | 1.9453 | 0.118 | 2.36 | 2.36 | ≤ 3 dB | 100.0 % (200 of 200) |
| sparams.s11_max_db | 200 | -10.22 | -9.9145 | 0.134 | -9.61 | -9.61 | ≤ -8 dB | 100.0 % (200 of 200) |
| sparams.s22_max_db | 200 | -3.53 | -3.1656 | 0.0884 | -2.91 | n/a | none | n/a |
| sparams.rej_1g8_db | 200 | 13.2 | 13.66 | 0.134 | 14.02 | 13.2 | ≥ 10 dB | 100.0 % (200 of 200) |
| sparams.mu_min | 200 | 1.106 | 1.1101 | 0.00108 | 1.113 | 1.106 | > 1 | 100.0 % (200 of 200) |
| sparams.f_mu_min_ghz | 200 | 0.1 | 0.1 | 0 | 0.1 | n/a | none | n/a |
| sparams.ic1_ratio | 200 | 9.38 | 10.004 | 0.278 | 10.79 | n/a | none | n/a |
| sparams.iref_ma | 200 | 0.5 | 0.5 | 0 | 0.5 | n/a | none | n/a |
| sparams.ic1_ma | 200 | 4.69 | 5.002 | 0.139 | 5.4 | n/a | none | n/a |
| sparams.bias_ok | 200 | 1 | 1 | 0 | 1 | n/a | none | n/a |

Every sample meets every limit.
