# Mismatch sweep: wired at ss

Every figure is extracted, from 10 fixed-seed mismatch samples at ss with signoff's own seeds. Limits are the specification's rows. Sigma is the sample standard deviation, worst is the sample nearest its limit's failing side, and the yield is the share of samples that meet the limit.

Made by `make wiring` on the tree of dc9f7b9 (the circuit of the margin change), which ran these commands from the project's root:

    signoff sim signoff/ouruwb.toml wired --corner ss --samples 10 -j 2 --out build/wiring_mismatch
    build/venv/bin/python tools/sweep.py mismatch build/wiring_mismatch --benches wired --corners ss --samples 10 --limits signoff/ouruwb.toml --command 'signoff sim signoff/ouruwb.toml wired --corner ss --samples 10 -j 2 --out build/wiring_mismatch' --target wiring --label extracted --record build/wiring_mismatch/record.md

| figure | count | min | mean | sigma | max | worst | limit | yield |
|---|---|---|---|---|---|---|---|---|
| wired.nf_max_db | 10 | 5.18 | 5.262 | 0.0571 | 5.36 | 5.36 | ≤ 5.3 dB; ≤ 5.5 dB (ss only) | 70.0 % (7 of 10); 100.0 % (10 of 10) |
| wired.peak_s21_db | 10 | 10.6 | 10.831 | 0.172 | 11.06 | 10.6 | ≥ 9.5 dB | 100.0 % (10 of 10) |
| wired.flat_db | 10 | 1.93 | 2.303 | 0.234 | 2.63 | n/a | none | n/a |
| wired.s11_max_db | 10 | -11.38 | -11.303 | 0.078 | -11.13 | n/a | none | n/a |
| wired.rej_1g8_db | 10 | 10.88 | 11.115 | 0.136 | 11.31 | n/a | none | n/a |
| wired.mu_min | 10 | 1.105 | 1.1072 | 0.00132 | 1.109 | n/a | none | n/a |
| wired.ic1_ma | 10 | 5.78 | 6.053 | 0.166 | 6.3 | n/a | none | n/a |
| wired.bias_ok | 10 | 1 | 1 | 0 | 1 | n/a | none | n/a |
| wired.em_ratio_max | 10 | 0.658 | 0.7157 | 0.0362 | 0.788 | n/a | none | n/a |

Figures with a yield under 100 %: wired.nf_max_db.
