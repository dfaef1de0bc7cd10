# Mismatch sweep: wired at ss

Every figure is extracted, from 10 fixed-seed mismatch samples at ss with signoff's own seeds. Limits are the specification's rows. Sigma is the sample standard deviation, worst is the sample nearest its limit's failing side, and the yield is the share of samples that meet the limit.

Made by `make wiring`, which ran these commands from the project's root:

    signoff sim signoff/ouruwb.toml wired --corner ss --samples 10 -j 2 --out build/wiring_mismatch
    build/venv/bin/python tools/sweep.py mismatch build/wiring_mismatch --benches wired --corners ss --samples 10 --limits signoff/ouruwb.toml --command 'signoff sim signoff/ouruwb.toml wired --corner ss --samples 10 -j 2 --out build/wiring_mismatch' --target wiring --label extracted --record build/wiring_mismatch/record.md

| figure | count | min | mean | sigma | max | worst | limit | yield |
|---|---|---|---|---|---|---|---|---|
| wired.nf_max_db | 10 | 5.23 | 5.315 | 0.0677 | 5.43 | 5.43 | ≤ 5.5 dB | 100.0 % (10 of 10) |
| wired.peak_s21_db | 10 | 10.34 | 10.777 | 0.219 | 11.18 | 10.34 | ≥ 9 dB | 100.0 % (10 of 10) |
| wired.flat_db | 10 | 2.55 | 2.747 | 0.124 | 2.94 | n/a | none | n/a |
| wired.s11_max_db | 10 | -10.99 | -10.837 | 0.0819 | -10.69 | n/a | none | n/a |
| wired.rej_1g8_db | 10 | 11.7 | 11.897 | 0.174 | 12.26 | n/a | none | n/a |
| wired.mu_min | 10 | 1.106 | 1.1071 | 0.000876 | 1.109 | n/a | none | n/a |
| wired.ic1_ma | 10 | 5.72 | 6.008 | 0.217 | 6.28 | n/a | none | n/a |
| wired.bias_ok | 10 | 1 | 1 | 0 | 1 | n/a | none | n/a |
| wired.em_ratio_max | 10 | 0.656 | 0.693 | 0.0263 | 0.736 | n/a | none | n/a |

Every sample meets every limit.
