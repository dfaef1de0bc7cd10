# Mismatch sweep: wired at ss

Every figure is extracted, from 10 fixed-seed mismatch samples at ss with signoff's own seeds. Limits are the specification's rows. Sigma is the sample standard deviation, worst is the sample nearest its limit's failing side, and the yield is the share of samples that meet the limit.

Made by `make wiring`, which ran these commands from the project's root:

    signoff sim signoff/ouruwb.toml wired --corner ss --samples 10 -j 2 --out build/wiring_mismatch
    build/venv/bin/python tools/sweep.py mismatch build/wiring_mismatch --benches wired --corners ss --samples 10 --limits signoff/ouruwb.toml --command 'signoff sim signoff/ouruwb.toml wired --corner ss --samples 10 -j 2 --out build/wiring_mismatch' --target wiring --label extracted --record build/wiring_mismatch/record.md

| figure | count | min | mean | sigma | max | worst | limit | yield |
|---|---|---|---|---|---|---|---|---|
| wired.nf_max_db | 10 | 5.33 | 5.446 | 0.0891 | 5.57 | 5.57 | ≤ 5.5 dB | 60.0 % (6 of 10) |
| wired.peak_s21_db | 10 | 10.16 | 10.402 | 0.195 | 10.78 | 10.16 | ≥ 9 dB | 100.0 % (10 of 10) |
| wired.flat_db | 10 | 2.63 | 2.761 | 0.113 | 2.99 | n/a | none | n/a |
| wired.s11_max_db | 10 | -10.68 | -10.509 | 0.128 | -10.31 | n/a | none | n/a |
| wired.rej_1g8_db | 10 | 11.24 | 11.411 | 0.147 | 11.64 | n/a | none | n/a |
| wired.mu_min | 10 | 1.105 | 1.107 | 0.00105 | 1.109 | n/a | none | n/a |
| wired.ic1_ma | 10 | 5.7 | 6.087 | 0.208 | 6.31 | n/a | none | n/a |
| wired.bias_ok | 10 | 1 | 1 | 0 | 1 | n/a | none | n/a |
| wired.em_ratio_max | 10 | 0.646 | 0.7115 | 0.0469 | 0.801 | n/a | none | n/a |

Figures with a yield under 100 %: wired.nf_max_db.
