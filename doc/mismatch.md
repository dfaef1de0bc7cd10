# Mismatch sweep: sparams at tt

Every figure is extracted, from 200 fixed-seed mismatch samples at tt with signoff's own seeds. Limits are the specification's rows. Sigma is the sample standard deviation, worst is the sample nearest its limit's failing side, and the yield is the share of samples that meet the limit.

Made by `make mismatch` on the tree of dc9f7b9 (the circuit of the margin change), which ran these commands from the project's root:

    signoff sim signoff/ouruwb.toml sparams --corner tt --samples 200 -j 2 --out build/mismatch
    build/venv/bin/python tools/sweep.py mismatch build/mismatch --benches sparams --corners tt --samples 200 --command 'signoff sim signoff/ouruwb.toml sparams --corner tt --samples 200 -j 2 --out build/mismatch' --target mismatch --label extracted --record build/mismatch/record.md

| figure | count | min | mean | sigma | max | worst | limit | yield |
|---|---|---|---|---|---|---|---|---|
| sparams.peak_s21_db | 200 | 11.4 | 11.882 | 0.184 | 12.44 | 11.4 | ≥ 9 dB | 100.0 % (200 of 200) |
| sparams.f_peak_ghz | 200 | 6.026 | 6.2282 | 0.0881 | 6.457 | n/a | none | n/a |
| sparams.flat_db | 200 | 1.85 | 2.0244 | 0.0756 | 2.26 | 2.26 | ≤ 3 dB | 100.0 % (200 of 200) |
| sparams.s11_max_db | 200 | -10.23 | -10.156 | 0.0299 | -10.07 | -10.07 | ≤ -8 dB | 100.0 % (200 of 200) |
| sparams.s22_max_db | 200 | -5.36 | -5.1797 | 0.0608 | -5.04 | n/a | none | n/a |
| sparams.rej_1g8_db | 200 | 12.56 | 12.959 | 0.149 | 13.42 | 12.56 | ≥ 10 dB | 100.0 % (200 of 200) |
| sparams.mu_min | 200 | 1.111 | 1.1143 | 0.00112 | 1.118 | 1.111 | > 1 | 100.0 % (200 of 200) |
| sparams.f_mu_min_ghz | 200 | 0.1 | 0.1 | 0 | 0.1 | n/a | none | n/a |
| sparams.ic1_ratio | 200 | 9.3 | 9.9802 | 0.261 | 10.7 | n/a | none | n/a |
| sparams.iref_ma | 200 | 0.5 | 0.5 | 0 | 0.5 | n/a | none | n/a |
| sparams.ic1_ma | 200 | 4.65 | 4.9901 | 0.131 | 5.35 | n/a | none | n/a |
| sparams.bias_ok | 200 | 1 | 1 | 0 | 1 | n/a | none | n/a |

Every sample meets every limit.
