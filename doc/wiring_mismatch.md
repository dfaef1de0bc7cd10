# Mismatch sweep: wired at ss

Every figure is extracted, from 10 fixed-seed mismatch samples at ss with signoff's own seeds. Limits are the specification's rows. Sigma is the sample standard deviation, worst is the sample nearest its limit's failing side, and the yield is the share of samples that meet the limit.

Made by `make wiring`, which ran these commands from the project's root:

    signoff sim signoff/ouruwb.toml wired --corner ss --samples 10 -j 2 --out build/wiring_mismatch
    build/venv/bin/python tools/sweep.py mismatch build/wiring_mismatch --benches wired --corners ss --samples 10 --limits signoff/ouruwb.toml --command 'signoff sim signoff/ouruwb.toml wired --corner ss --samples 10 -j 2 --out build/wiring_mismatch' --target wiring --label extracted --record build/wiring_mismatch/record.md

| figure | count | min | mean | sigma | max | worst | limit | yield |
|---|---|---|---|---|---|---|---|---|
| wired.nf_max_db | 10 | 5.17 | 5.277 | 0.106 | 5.45 | 5.45 | ≤ 5.5 dB | 100.0 % (10 of 10) |
| wired.peak_s21_db | 10 | 11.72 | 12.089 | 0.202 | 12.33 | 11.72 | ≥ 9 dB | 100.0 % (10 of 10) |
| wired.flat_db | 10 | 2.01 | 2.343 | 0.241 | 2.77 | n/a | none | n/a |
| wired.s11_max_db | 10 | -10.41 | -10.298 | 0.0999 | -10.13 | n/a | none | n/a |
| wired.rej_1g8_db | 10 | 11.77 | 11.908 | 0.123 | 12.16 | n/a | none | n/a |
| wired.mu_min | 10 | 1.1 | 1.1014 | 0.00107 | 1.103 | n/a | none | n/a |
| wired.ic1_ma | 10 | 5.63 | 5.776 | 0.098 | 5.99 | n/a | none | n/a |
| wired.bias_ok | 10 | 1 | 1 | 0 | 1 | n/a | none | n/a |
| wired.em_ratio_max | 10 | 0.638 | 0.6783 | 0.019 | 0.7 | n/a | none | n/a |

Every sample meets every limit.
