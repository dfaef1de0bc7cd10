# ouruwb review table

One line for each finding of the design review of the plan (ouruwb design review, DR1–DR8) and for
each case of the second review of the plan (issue 4), with the run or test that shows it, its figure
and its status. Figures are **schematic**: no layout is drawn yet, so "closed" below means closed on
the schematic, and each figure is to be shown again extracted. Runs: `signoff run signoff/ouruwb.toml`
(its rows, four corners) and `signoff sim signoff/ouruwb.toml BENCH --corner C` for the block decks
(`make review CORNER=C`).

## Design review of the plan (DR1–DR8)

| id | finding | run that shows it | figure (schematic) | status |
|---|---|---|---|---|
| DR1 | The T is terminated by less than 2π·fT·Le: Cbc's Miller shunt at B1 | `review_zb1` at tt, ss, ss_cold, ff; `sparams` s11_max_db | Re Z(B1) 26.3–32.0 Ω from 3.5 to 8.5 GHz at tt against 2π·fT·Le = 69.7 Ω (fT 37.0 GHz, Le 0.3 nH); 23.8–36.1 Ω over the corners. The T (C1, L1, Cext, with Le and Lp) was fitted against the simulated response, not 2π·fT·Le. s11_max_db −10.11 tt, −9.93 ss, −9.98 ss_cold, −9.68 ff | closed on the schematic |
| DR2 | A high-Q load resonance above the band spoils flatness | `review_load` at four corners; `sparams` flat_db, f_peak_ghz | load f0 10.81 GHz, Q 0.71 at tt (10.05–11.64 GHz, Q 0.64–0.78 over the corners); flat_db 1.97 tt, 1.90 ss, 1.99 ss_cold, 2.07 ff (plan ≤ 2 dB: ff 0.07 dB over the plan, 0.93 dB inside the limit); f_peak 6.2–6.8 GHz | closed on the schematic |
| DR3 | Edge on 3.5 GHz: S11 at ff and rejection at ss | `sparams` s11_max_db, rej_1g8_db; `make sparams` (tt) ouruwb.s2p | the lower edge sits below the band: at tt S21 is 3 dB under its peak near 3.2 GHz, 2.6 dB under at 3.25 GHz and 1.96 dB under at 3.5 GHz; s11 ≤ −9.68 dB at every corner (plan −9.5); rej_1g8 12.71 tt, 11.95 ss, 12.14 ss_cold, 13.60 ff (plan ≥ 12: ss 0.05 dB short of the plan, 1.95 dB inside the limit) | closed on the schematic |
| DR4 | mu ≤ 1 at ff near 10–12 GHz; mu ≈ 1/\|S22\| at 0.1 GHz | `sparams` mu_min, f_mu_min_ghz | mu_min 1.112 tt, 1.104 ss, 1.105 ss_cold, 1.122 ff, each at 0.1 GHz (the 1 kΩ bleed at RFOUT sets it); no minimum near 10–12 GHz | closed on the schematic |
| DR5 | An rsil-biased follower runs 3.0–9.6 mA over corners | `power` ic3_ma; `p1db` ip1db_dbm at ss | ic3 5.04 tt, 5.84 ss, 3.91 ss_cold, 3.97 ff mA = 10 × IREF (PTAT) within 2 %; ip1db −19.21 dBm at ss | closed on the schematic |
| DR6 | Gain and S11 follow Q1's current steeply; mirror σ with 1–2 Qref | `sparams` mismatch (20 fixed seeds, tt); `review_bias` | Qref is 4 separate Nx=4 instances; over 20 samples ic1_ratio 9.50–10.66 (σ 0.28), peak_s21 14.42–15.34 dB, s11_max −10.33 to −9.92 dB. `make iref` and `make mismatch` are not built yet | open: the recorded sweeps are pending |
| DR7 | Le's series R drops Q1's current 16 % | `power` ic1_ma against 10 × iref_ma | ic1_ratio 10.00 tt, 9.82 ss, 10.08 ss_cold, 9.95 ff (R_E = 11.3 Ω = 10 × Le's 1.13 Ω, plus R_Bc for base currents); idle VCE of Q1 0.51 V at ss_cold (lowest), Q2 1.10 V at ff (highest DC) | closed on the schematic; the E1 return's extracted R is to be added with the layout |
| DR8 | A model factorised with an HPF-only deck errs by 0.5–2 dB | `model` peak_err_db | no model yet | open: the model is not built |

## Second review of the plan (issue 4)

| case | what was run | figure | status |
|---|---|---|---|
| 1. With VCC on and IREF off, Q4 (and Q1) see more than 1.5 V | scratch op of the whole lna with both bleeds taken out, IREF = 0, VCC = 1.98 V: Q4 VCE 1.68 V at 85 °C (1.45 V at −40 °C), Q1 VCE 1.43 V at 85 °C. The case held for the plan. Fixed at the cause: R_bl3 20 kΩ from Q3's emitter to GND (follower) and R_bl2 92 kΩ from Q2's emitter to GND (cascode). `p1db` now solves IREF = 0 at 1.98 V, 85 °C and −40 °C and takes it into vce_max_v; the project's own row `vce_iref_off` holds it alone, and the fault `no_e3_bleed` (the follower's bleed left out) must fail that row | vce_off_max_v 1.337 tt, 1.331 ss, 1.331 ss_cold, 1.341 ff V | fixed |
| 2. Most extracted rows never see the wiring of the assembled core | not run: no layout is drawn yet | none | not built yet: the rule (signoff/core.toml holds the extracted core with its coils to peak S21, flatness, S11, NF, rejection and mu at all four corners, with the locked limits) is on `signoff/pending` as `extracted_core_rows` |
