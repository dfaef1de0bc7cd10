# IREF sweep: wired, noise at ×0.95, ×1.05 of nominal IREF

Every figure is extracted, with IREF scaled by iref_scale at each corner. Each cell is marked met or missed against the specification's limit where the figure has one.

Made by `make wiring` on the tree of dc9f7b9 (the circuit of the margin change), which ran these commands from the project's root:

    signoff sim signoff/ouruwb.toml wired noise --corner ss --at iref_scale=0.95,1.05 --samples 0 -j 2 --out build/wiring_iref
    build/venv/bin/python tools/sweep.py iref build/wiring_iref --benches wired,noise --corners ss --scales 0.95,1.05 --limits signoff/ouruwb.toml --command 'signoff sim signoff/ouruwb.toml wired noise --corner ss --at iref_scale=0.95,1.05 --samples 0 -j 2 --out build/wiring_iref' --target wiring --label extracted --record build/wiring_iref/record.md

| figure | limit | ss ×0.95 | ss ×1.05 |
|---|---|---|---|
| wired.nf_max_db | ≤ 5.3 dB; ≤ 5.5 dB (ss only) | 5.3 met | 5.15 met |
| wired.peak_s21_db | ≥ 9.5 dB | 10.64 met | 10.98 met |
| wired.flat_db | none | 2.26 | 2.37 |
| wired.s11_max_db | none | -11.28 | -11.4 |
| wired.rej_1g8_db | none | 11.31 | 11.07 |
| wired.mu_min | none | 1.108 | 1.108 |
| wired.ic1_ma | none | 5.65 | 6.28 |
| wired.bias_ok | none | 1 | 1 |
| wired.em_ratio_max | none | 0.629 | 0.697 |
| noise.nf_max_db | ≤ 5.5 dB | 5.03 met | 4.88 met |
| noise.nf_min_db | none | 3.69 | 3.59 |
| noise.f_nf_max_ghz | none | 8.5 | 8.5 |
| noise.ic1_ma | none | 5.65 | 6.28 |
| noise.bias_ok | none | 1 | 1 |

0 of 6 judged cells missed their limit.
