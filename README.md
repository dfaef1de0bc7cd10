# ouruwb

ouruwb is a 3.5–8.5 GHz low-noise amplifier IP on IHP SG13G2 for the receive channel of an impulse-radar
imaging sensor. The input device is folded into a third-order T high-pass (series C1, shunt L1, series
Cext with Q1's own input capacitance), which sets the lower band edge and the input match. An npn13G2
cascode with a shunt-peaked load follows, then an emitter follower into 50 Ω through a group-delay
equaliser. A PTAT mirror biases Q1 and the follower's sink from one reference input. The supply is
1.62–1.98 V and the temperature range is −40 to 85 °C. There is no trim.

Q2's base is bypassed partly to Q1's emitter (C_byp) and partly to VEE through a damped capacitor
(C_hf, R_hf). In band, Q1's collector then follows its emitter, which lowers Cbc's Miller shunt at B1
and keeps ground bounce out of the input. The share to VEE (C_hf 0.49 pF, R_hf 14 Ω) also carries
part of the noise of Q2's base network to VEE instead of into E1: Q2 and that network are the largest
source of noise after the input network (`make noise_breakdown`). A 2.9 Ω base stopper holds Q2 stable above the band, and a
3.5 Ω stopper R_stop between Cext and B1 holds Q1's input resistance positive near 33 GHz, where the
emitter's wiring capacitance resonates with Le.

A limiter with two detectors holds the npn13G2s under a strong close-range echo. When Q1 cuts off,
Lp's current throws OUT about 1 V above VCC within the cycle; C_k carries the rise onto K, the bases of
both detectors. The fast one, Q_f (collector on C1), turns Q2 on again so that Lp's current has a path
within the cycle; the slow one, Q_d (collector on B1), pulls Q1's bias down against R_iso (750 Ω)
under a held tone. Both idle at nanoamps (K about 7 Vt below B1). Q2's base sits at VCC, so C1 sits a
Vbe below VCC and Q1 takes its share of the swing. Every npn13G2 holds 1.5 V up to −10 dBm, tones and
pulses, at every corner; at 0 dBm the rows vce_overdrive and vce_pulse stand pending (see Results).
After a burst, B1 refills through R_iso within the recovery limit.

A second-order all-pass between the follower and the RFOUT pad flattens the group delay, which the
T's third-order edge made fall by 49 to 73 ps across the band. It is a constant-resistance bridged T
in 50 Ω: two series coils from the core's RFOUT towards the pad, the bridging capacitor C_b (0.21 pF)
across them, and from their tap a shunt coil with C (0.50 pF, 8 % under the constant-resistance value so
that flatness holds with C 10 % either way) to ground. The two capacitors are drawn
in the core (pins EQO, EQC and EQG), and the coils sit outside it with the others. A series coil L_o
matches the output pad and its ESD pair to 50 Ω, because their reflection would otherwise turn against
the follower's own and cost flatness.

```
        C1     Cext R_stop  B1                       VCC ──┬──────────┐
 RFIN ──||──┬───||/\/─┬─────┤ Q1 (16 x Nx=10)  Q2 (3)     Lp*       R_d (rppd)
            │         │     │ E1 ── Le* ── VEE   │         LP         │
           L1*      R_iso   │       │            B2        R_L (rsil) │
            │         │     │     C_byp ──── B2 ─┤         └── OUT ───┴──── Q3 base
           VEE        X     │                C_hf+R_hf to VEE, R1 from VCC
                      │     └── collector ── Q2 emitter        Q3 emitter ── R_o ── Cout ──┬── La1* ──┬── La2* ──┬── L_o* ── RFOUT pad
                    IREF ── Qref (16 x Nx=1, R_B, R_E)         Q4 (24 x Nx=10) sink        │         Lm*         │
                                                               at 15 x IREF                │          C ── VEE   │
                                                                                           └──────── C_b ────────┘
 * coil: lumped L with series R, Q = 10 at 6 GHz, outside the drawn core, each on its own route
```

The core (everything but the coils) is drawn by one klayout.db script, `layout/lna_core.py`,
in 300 × 300 µm. Its HBTs share one matched array: Qref's sixteen Nx=1 units sit four to a row in four rows
inside Q1's column of sixteen (common centroid), Q4's twenty-four sit beside them in the same orientation, and each column
ends in a dummy. The R_B units and R_iso are interdigitated in one row. The MIM bottom plates sit on RFIN, N1, B2, BHF, RFOUT, VEE, EQG and the
decoupling's damped node, never on B1 or E1. The input pair is wired for noise: R_stop's four units are combed
with two rows of cuts along both contacts, B1 runs on Metal4 and Metal5 beside Q1 and is fed near its
middle, C1 runs on Metal2 to Metal5, E1 on Metal4, Metal5 and TopMetal1, and Q2's base strips are
strapped on Metal2. The script records each strap and via stack of those nets as it draws them
(`build/gds/lna_core.wires.json`), for the bench `wired`. `make layout extract` draws the core and
runs DRC, LVS, the extraction and the core's row (`signoff/core.toml`).

![Drawn core](doc/fig_layout.png)

## Results

Each figure is the worst over the run's points at that corner (for `peak_s21_mismatch`, over its 20
fixed-seed samples at tt). The corner columns are **extracted**: every bench simulates the Magic
extraction of the drawn core (wiring capacitance, no wire resistance), with the coils and the
estimated routes of `cells/board.sp` around it. The column "tt, schematic" is the same row on the cells
alone, without wiring (`make schematic`). Corners: tt (1.80 V, 27 °C), ss (wcs, 1.62 V, 85 °C),
ss_cold (wcs, 1.62 V, −40 °C), ff (bcs, 1.98 V, −40 °C), ff_slowrc (bcs HBTs with wcs resistors and
MIM, 1.98 V, −40 °C), and the project's own x_slowhbt_fastrc_hot (wcs HBTs with bcs resistors and
MIM, 1.62 V, 85 °C). IREF = 0.50 mA·T/300.15 K. The corner columns are extracted except the rows
labelled model, which come from the model fitted at that corner to block decks of the extraction.

The locked rows run on a capacitance-only extraction, because signoff's resistance extraction can't
serve this core (its HBT terminals all sit on their nets' labels, and VEE's pieces are joined by up to
1.5e13 Ω; `signoff/pending`, row wire_resistance). NF and peak S21 are also held with the drawn
wiring's resistance: the own rows nf_wired and peak_s21_wired come from the bench `wired`, which puts
the resistance of every strap and via stack that the layout script records (B1, R_stop's two sides,
E1, C1, Q2's base network and Q3's collector) back into the extraction at the kit's typical sheet and
cut values. The wiring costs 0.26 dB of NF and 0.28 dB of peak S21 at ss. The other rows are not
run with it.

<!-- results:begin -->
<!-- generated by tools/readme_table.py from build/signoff/ouruwb/spec/values.csv; do not edit by hand -->
| row | limit | tt | ss | ss_cold | ff | ff_slowrc | x_slowhbt_fastrc_hot | label | tt, schematic | run |
|---|---|---|---|---|---|---|---|---|---|---|
| peak_s21 | ≥ 9 dB | 11.85 | 11.09 | 11.62 | 12.33 | 13.42 | 9.99 | extracted | 11.57 | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| peak_s21_mismatch | ≥ 9 dB | 11.63 (worst of 20) | n/a | n/a | n/a | n/a | n/a | extracted | pending | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| flatness | ≤ 3 dB | 2 | 2.3 | 2.22 | 2.13 | 2.6 | 2.22 | extracted | 1.87 | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| s11 | ≤ -8 dB | -10.17 | -10.76 | -10.54 | -9.4 | -9.95 | -9.62 | extracted | -13.81 | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| rejection_1g8 | ≥ 10 dB | 12.93 | 11.34 | 12.46 | 14.44 | 13.2 | 12.9 | extracted | 12.58 | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| mu | > 1 | 1.115 | 1.108 | 1.109 | 1.124 | 1.108 | 1.124 | extracted | 1.115 | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| nf | ≤ 5.5 dB | 3.77 | 4.95 | 3.6 | 2.82 | 2.72 | 4.94 | extracted | 3.48 | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| ip1db | ≥ -24 dBm | -19.83 | -17.98 | -21.87 | -22.26 | -22.74 | -17.44 | extracted | -18.98 | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| vce_max | ≤ 1.5 V | 1.08 | 1.105 | 1.076 | 1.163 | 1.167 | 1.082 | extracted | 1.091 | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| vce_overdrive | ≤ 1.5 V | 1.564 (pav_dbm=0) | 1.546 (pav_dbm=0) | 1.623 (pav_dbm=0) | 1.562 (pav_dbm=0) | 1.556 (pav_dbm=0) | 1.536 (pav_dbm=0) | extracted | 1.645 (pav_dbm=0) | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| vce_pulse | ≤ 1.5 V | 1.455 (pk_dbm=0) | 1.413 (pk_dbm=0) | 1.53 (pk_dbm=0) | 1.472 (pk_dbm=0) | 1.486 (pk_dbm=0) | 1.405 (pk_dbm=0) | extracted | 1.477 (pk_dbm=0) | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| power | ≤ 26 mW | 23.1 | n/a | n/a | n/a | n/a | n/a | extracted | 23.1 | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| model_match | ≤ 0.5 dB | 0.001 | 0.002 | 0.025 | 0.011 | 0.001 | 0.027 | model, on extracted block decks | 0.005 | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| iip3 | ≥ -12 dBm (stretch) | -5.33 | -4.26 | -7.37 | -7.44 | -7.67 | -3.93 | model, on extracted block decks | -4.4 | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| gd_spread | ≤ 40 ps (stretch) | 32.5 | 35.7 | 39 | 30.7 | 38.7 | 30.1 | model, on extracted block decks | 29.8 | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| vce_iref_off (own row) | ≤ 1.5 V | 1.349 (85 C) | 1.342 (85 C) | 1.342 (85 C) | 1.353 (85 C) | 1.359 (85 C) | 1.336 (85 C) | extracted | 1.349 (85 C) | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| recovery_ns (own row) | ≤ 20 ns | 11.91 | 11.54 | 15.16 | 11.68 | 16.29 | 8.41 | extracted | 11.91 | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| model_peak_s21 (own row) | ≥ 9 dB | 11.85 | 11.09 | 11.6 | 12.34 | 13.42 | 10.02 | model, on extracted block decks | 11.57 | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| nf_wired (own row) | ≤ 5.3 dB | 4 | 5.22 | 3.82 | 3 | 2.92 | 5.2 | extracted | n/a | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| nf_wired_high (own row) | ≤ 5.5 dB | 4.14 | 5.37 | 3.95 | 3.1 | 3.03 | 5.35 | extracted | n/a | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| nf_wired_mismatch (own row) | ≤ 5.5 dB | n/a | 5.36 (worst of 10) | n/a | n/a | n/a | n/a | extracted | n/a | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| peak_s21_wired (own row) | ≥ 9.5 dB | 11.6 | 10.82 | 11.36 | 12.1 | 13.2 | 9.72 | extracted | n/a | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| flatness_budget (own row) | ≤ 2.8 dB | 2 | 2.3 | 2.22 | 2.13 | 2.6 | 2.22 | extracted | 1.87 | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| flatness_allpass (own row) | ≤ 3 dB | 2.36 | 2.55 | 2.54 | 2.55 | 2.93 | 2.69 | extracted | 2.3 | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
| s11_pad (own row) | ≤ -8.5 dB | -9.5 | -10.07 | -9.85 | -8.79 | -9.27 | -9.03 | extracted | -12.76 | make check on the tree of c515ec0 (signoff run signoff/ouruwb.toml); tt, schematic: make schematic on dc9f7b9 |
<!-- results:end -->

Every bench carries the chip's pads at RFIN and RFOUT: a 31 fF pad (estimated from the kit's layer
values) with the kit's 2 kV ESD pair, and a 0.42 nH series coil between the RFIN pad and the core
(`cells/pins.sp`, `cells/board.sp`). Two locked rows hold every npn13G2 to 1.5 V under strong echoes,
read on every peak from the first cycle: vce_overdrive (a 6 GHz tone rising over 0.2 ns) and
vce_pulse (four 6 GHz Gaussian monocycles, one every 5 ns), each at −10 and 0 dBm. At −10 dBm both
are met at every corner (1.32 and 1.288 V at worst, ff_slowrc). At 0 dBm they are not: the tone
reads 1.536 to 1.623 V, and the monocycles 1.53 V at ss_cold (1.405 to 1.486 V elsewhere). Both stand
in `signoff/pending` after three recorded attempts (Design failures, entries 54–56), and the
datasheet rates the absolute maximum input at −10 dBm. The own row recovery_ns gives the time until
the gain is back within 1 dB after a 0 dBm burst of 5 ns (16.29 ns at worst, ff_slowrc, against
20 ns; finer time steps read it longer, Design failures, entry 38).

### Margin

Each row's worst figure over every corner and point of the run, and its margin to the limit
(positive where met). The own rows nf_wired (5.3 dB), nf_wired_high, nf_wired_mismatch,
peak_s21_wired (9.5 dB), flatness_budget, flatness_allpass and s11_pad hold the margin budgets of the
architecture ("What the radar adds"): NF 0.2 dB inside the specification's 5.5 dB with typical wiring
and within it with the kit's high-end wiring values and over 10 mismatch samples at ss; peak S21 with
the wiring 0.5 dB above 9 dB; flatness 0.2 dB inside 3 dB, and within 3 dB with the all-pass C 10 %
either way; S11 0.5 dB inside −8 dB with 25 fF more at RFIN. The model's rows are labelled in the
table above. Stretch rows gate nothing and are not listed; gd_spread is met at every corner (39.0 ps
at worst, ss_cold, against 40 ps; the smaller all-pass C cost it 5 ps, Design failures, entry 61).

<!-- margins:begin -->
<!-- generated by tools/readme_table.py from build/signoff/ouruwb/spec/values.csv; do not edit by hand -->
| row | limit | worst | where | margin |
|---|---|---|---|---|
| peak_s21 | ≥ 9 dB | 9.99 dB | x_slowhbt_fastrc_hot | +0.99 dB, met |
| peak_s21_mismatch | ≥ 9 dB | 11.63 dB | tt (worst of 20 samples) | +2.63 dB, met |
| flatness | ≤ 3 dB | 2.6 dB | ff_slowrc | +0.4 dB, met |
| s11 | ≤ -8 dB | -9.4 dB | ff | +1.4 dB, met |
| rejection_1g8 | ≥ 10 dB | 11.34 dB | ss | +1.34 dB, met |
| mu | > 1 | 1.108 | ss | +0.108, met |
| nf | ≤ 5.5 dB | 4.95 dB | ss | +0.55 dB, met |
| ip1db | ≥ -24 dBm | -22.74 dBm | ff_slowrc | +1.26 dB, met |
| vce_max | ≤ 1.5 V | 1.167 V | ff_slowrc | +0.333 V, met |
| vce_overdrive | ≤ 1.5 V | 1.623 V | ss_cold pav_dbm=0 | -0.123 V, missed |
| vce_pulse | ≤ 1.5 V | 1.53 V | ss_cold pk_dbm=0 | -0.03 V, missed |
| power | ≤ 26 mW | 23.1 mW | tt | +2.9 mW, met |
| model_match | ≤ 0.5 dB | 0.027 dB | x_slowhbt_fastrc_hot | +0.473 dB, met |
| vce_iref_off (own row) | ≤ 1.5 V | 1.359 V | ff_slowrc 85 C 1.98 V | +0.141 V, met |
| recovery_ns (own row) | ≤ 20 ns | 16.29 ns | ff_slowrc | +3.71 ns, met |
| model_peak_s21 (own row) | ≥ 9 dB | 10.02 dB | x_slowhbt_fastrc_hot | +1.02 dB, met |
| nf_wired (own row) | ≤ 5.3 dB | 5.22 dB | ss | +0.08 dB, met |
| nf_wired_high (own row) | ≤ 5.5 dB | 5.37 dB | ss wire_high=1 | +0.13 dB, met |
| nf_wired_mismatch (own row) | ≤ 5.5 dB | 5.36 dB | ss (worst of 10 samples) | +0.14 dB, met |
| peak_s21_wired (own row) | ≥ 9.5 dB | 9.72 dB | x_slowhbt_fastrc_hot | +0.22 dB, met |
| flatness_budget (own row) | ≤ 2.8 dB | 2.6 dB | ff_slowrc | +0.2 dB, met |
| flatness_allpass (own row) | ≤ 3 dB | 2.93 dB | ff_slowrc c_allpass=0.1 | +0.07 dB, met |
| s11_pad (own row) | ≤ -8.5 dB | -8.79 dB | ff c_extra=2.5e-14 | +0.29 dB, met |
<!-- margins:end -->

Before this change (`make check` on the tree of 960ee0e, extracted) the thinnest were NF with the
wiring 5.39 dB (margin 0.11 dB to 5.5 dB, no budget row), flatness 2.80 dB (0.20 dB), peak S21 with
the wiring 9.42 dB (0.42 dB to 9 dB), S11 −9.25 dB (1.25 dB), and 1 of 200 mismatch samples stopped
at the bias check; on the review's runs of 1421681, NF with the kit's high-end wiring values read 5.54
and 5.58 dB, and flatness at ss 3.13 dB with the all-pass C 10 % high. Where the margin went: NF's breakdown by element at
ss, 8.5 GHz (`make noise_breakdown`) puts Q2 and its base network first (0.82 dB), then R_d
(0.30 dB) and Q3 (0.14 dB) after the input network; the review table (U2) gives the record, and
Design failures, entries 60–62, the attempts.

The recorded runs, which CI does not make, are in `doc/`, all on the tree of dc9f7b9 (this circuit)
and extracted: `make mismatch` (doc/mismatch.md: 200 fixed-seed samples at tt, every one judged and
every one meeting every limit, Q1 at 9.30 to 10.70 × IREF), `make wiring` (doc/wiring_iref.md and
doc/wiring_mismatch.md: NF with the wiring 5.18 to 5.36 dB over 10 mismatch samples at ss, within
5.5 dB, 3 of them over the nominal budget of 5.3 dB), `make pins` (doc/pins.md: 0, 25 and 50 fF more
at RFIN at ff, ff_slowrc, ss and x_slowhbt_fastrc_hot, all 96 judged cells met, S11 −8.22 dB at worst
with 50 fF more), `make iref` (doc/iref.md, all 42 judged cells met), `make crossings`
(doc/crossings.md), `make transients` (doc/transients.md), `make equaliser`, `make noise_breakdown`,
`make strong` and `make convergence` (doc/strong.md).

The table comes from `make check` on the tree of c515ec0 (the circuit of dc9f7b9; c515ec0 shortened
the p1db bench with every figure unchanged), and its schematic column from `make schematic` on a copy
of the tree of dc9f7b9. That `make check` took 1005 s (16.8 min) with the strong-echo records running
beside it on the same 8 cores. `.ci/run` on a fresh clone of 0e9a07f (the same circuit and benches,
with these records), with an empty HOME and no other run on the machine, passed in 768 s (12.8 min,
the venv's install included), against the specification's 30 minutes and the aim of 25, and repeated
all 188 values of that `make check` exactly. Its three longest benches, by the run folders' times on
8 cores: the pulse bench under the two limiter faults (24 runs, 1048 s in all), overdrive (12 runs,
865 s in all, 101 s the longest) and p1db (6 runs, 852 s in all, 220 s the longest; before the p1db
change its ngspice time was 1155 s, now 687 s, with every figure unchanged).

The last line of the `signoff/ouruwb.toml` run was `SIGNOFF OPEN`: every binding row and every own
row is met on the extraction at the six corners, except vce_overdrive and vce_pulse at 0 dBm, which
stand pending. Of its six faults, no_e3_bleed, cbyp_in_ff, b1_feed_one_cut and ro_decade_off (F2) are
caught; no_limiter and qf_on_b1 aim at vce_pulse, which fails at 0 dBm without them too, so the
sign-off can credit neither, and they stand pending with their figures (each raises the 0 dBm peaks
at every corner). Both stretch rows, iip3 and gd_spread, are met at every corner; they are printed and
gate nothing. `signoff/pending` holds what is still open: the two 0 dBm rows and the two faults, and
the 'tool:' row wire_resistance. `signoff/core.toml` (DRC, LVS, extraction, peak S21 of the extracted
core, and the layout fault F3) ended `SIGNOFF PASS`. `signoff run --release` was not run on this tree.

Curves (extracted, tt): S-parameters, NF and recovery drawn by `benches/plot.py` from the tt runs of
`make check` on the tree of c515ec0; input compression from `make p1db` on the same tree (every step
run for the curve); the pulse from `make pulse CORNER=tt` on a copy of the tree of dc9f7b9, the model
fitted on the extracted core:

![S-parameters and mu](doc/fig_sparams.png) ![Noise figure](doc/fig_nf.png) ![Input compression](doc/fig_p1db.png)
![Monocycle through the model](doc/fig_pulse.png) ![Gain recovery after a 0 dBm burst](doc/fig_recovery.png)

The datasheet, `doc/datasheet.md`, gives the pins, the operating conditions, every row at every corner
with its model, schematic and extracted figures, the typical curves, the records and what is not
verified.

## Model

`model/` holds a Python model of the amplifier that reads like its equations (`lna_model.py`):
S21 = 2·Y_T·Z_L·A_f, where Y_T runs from the source EMF to the cascode's current into a held OUT, Z_L is
the impedance at OUT and A_f is the follower into 50 Ω through the equaliser. Each is a ratio of polynomials fitted to its
own block deck (`model/decks/`), which drives and probes the extracted core at its inner nets, at the
corner of the run. The cut is at OUT, because Q2's base is bypassed to E1 and C1 is no place to cut.
The noise factor adds each block's own sources, split by ngspice's per-device noise at the held OUT.
Each stage holds one cubic, fitted from a two-level transient at 4.25 GHz. The model gives the input
IP3 for tones at 4 and 4.5 GHz, the group-delay spread and the Gaussian monocycle's ringing and
−10 dB width, and `make pulse` draws the pulse. A block whose fit misses its deck by more than 0.1 dB
or 2 ps of group delay in band fails the bench. The command bench `model` (`model/bench.py`) fits it at every corner,
simulates the whole amplifier's S21 beside it, and prints `peak_err_db` for the row model_match.

## Set-up

On a fresh machine with the tools below, two commands do all the set-up:

```
make sparams            # the main job: S11, S21, S22 and mu at CORNER=tt (TEMP= the corner's by default)
make check              # the core's GDS, signoff run on each configuration in signoff/, pytest, the pending list
```

Other targets: `make layout` (the GDS and `doc/fig_layout.png`), `make layout extract` (then DRC, LVS,
extraction and the core's row), `make noise`, `make p1db`, `make power`, `make iref_off` (each with
`CORNER=` and `TEMP=`), `make wired` (NF and S21 with the drawn wiring's resistance, with `CORNER=`),
`make schematic` (every bench but `wired` at tt on the cells), `make review` (the block
decks), `make equaliser` (the all-pass's share of the group delay at every corner), `make model` and `make pulse` (the model and its monocycle, each with `CORNER=`), `make
touchstone` (one extracted `.s2p` per corner in `build/touchstone/`), and the recorded runs `make
mismatch`, `make iref`, `make wiring`, `make crossings`, `make transients`, `make strong` and `make
convergence`. Curves land in
`build/CORNER[_TEMP]/` (`ouruwb.s2p`, `fig_*.png`). On first use make builds `build/venv` with the
Python packages the project imports (numpy, scipy, scikit-rf, matplotlib, pytest and klayout, from
PyPI). Every target that draws, simulates or signs off first looks for the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2` (`/opt/pdk` when `PDK_ROOT` is unset) and, without it, stops with one line
naming `PDK_ROOT` before it builds anything. `.ci/run` adds the Debian packages it needs (make,
python3-venv) and calls `make check`.

## Tools it needs

- `signoff`, the project's sign-off command (installed on the machine; read `signoff help`). Its last
  line is the verdict: only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means every failure is on
  `signoff/pending`. It runs KLayout's DRC, Magic's extraction and Netgen's LVS for the drawn core.
- ngspice 45, with the IHP SG13G2 kit under `PDK_ROOT` (models from `libs.tech/ngspice`, PCells from
  `libs.tech/klayout`).
- KLayout, Magic and Netgen, which signoff calls.
- Python 3 with numpy, scipy, scikit-rf, matplotlib, pytest and the klayout module (`make venv`).

## Pins

The IP's pins and their conditions are given in the table below.

| pin | role | condition |
|---|---|---|
| RFIN | RF input, pad (31 fF and the kit's 2 kV ESD pair), 0.42 nH series coil to the core | 50 Ω source, DC blocked inside; −10 dBm at most (absolute maximum input); at 0 dBm the 1.5 V VCE limit is missed |
| RFOUT | RF output, pad (31 fF and the kit's 2 kV ESD pair), reached through the equaliser and L_o | 50 Ω load, DC blocked inside |
| VCC | supply | 1.62 < 1.80 < 1.98 V, rise time 20 ns or more; decoupled to VEE at the node where Lp returns, because Lp's signal current closes there; every figure is taken with an ideal supply at that node |
| VEE | ground and substrate | joined to the ground that the ports and coils return to within 15 pH (10 pH nominal), along the lower edge |
| IREF | bias reference current input | 0.50 mA·T/300.15 K ±5 % (PTAT), sourced from VCC; its power counts |

The core (`cells/lna_core.sp`, drawn as `lna_core`) also brings out the three coil terminals N1
(L1 = 1.55 nH to VEE), E1 (Le = 0.19 nH to VEE) and LP (Lp = 1.9 nH to VCC), and the equaliser's
EQO (C_b's far plate, to the arms' end), EQC (C's top plate, to the shunt coil) and EQG (C's own
return to the ground plane), each coil with Q = 10 at 6 GHz. The equaliser's coils are La1 and La2
(0.69 nH each, from RFOUT through the tap to EQO's node), Lm (0.13 nH, tap to EQC) and L_o (0.16 nH, on
to the pad), each with a 50 pH route. They sit on the core's edge: RFIN, N1 and IREF on the left, E1
and VEE on the lower edge (Le returns to VEE beside E1), LP and VCC on the upper edge, RFOUT, EQO, EQC
and EQG on the right. `cells/board.sp` (`lna_board`) holds the coils and the routes
that no tool extracts, estimated from the drawn core: N1 30 pH and 55 mΩ; E1 80 pH and 0.225 Ω (with the
core's own emitter rail, 0.17 Ω as the wired bench computes it); LP 73 pH and 0.56 Ω (with the core's
riser); VCC 60 pH and 55 mΩ; ground
10 pH and 5 mΩ. The ground route is the one the match depends on: at 20 pH flatness reaches 2.84 dB and
S11 −8.28 dB at the worst corner, and at 30 pH both rows fail (scratch sweep of the extraction, review
table K5).

## Files

- `cells/`: one block a file, `hpf.sp`, `cascode.sp`, `follower.sp`, `bias.sp`, `limiter.sp` and
  `equaliser.sp` (the all-pass's two capacitors), then
  `coil.sp` (coil and route models), `pins.sp` (a pad with the kit's 2 kV ESD pair), `lna_core.sp` (the drawn core, the unit that signoff extracts), `board.sp` (the
  coils and routes around it, `lna_board`, and the equaliser's coils, `equaliser_coils`) and `lna.sp` (the two together).
- `layout/lna_core.py`: the klayout.db script that draws the core and records its wiring.
- `benches/`: plain ngspice decks `sparams.sp`, `noise.sp`, `p1db.sp`, `overdrive.sp` (a strong tone
  at RFIN, the highest VCE of every npn13G2), `recovery.sp` (gain recovery after a burst, with
  `recovery_post.py`), `power.sp`, `iref_off.sp` and `equaliser.sp` (the output network's delay with and
  without the all-pass, with `equaliser_post.py`),
  the block decks `review_zb1.sp`, `review_load.sp` and `review_bias.sp` (on the cells), the posts
  (`rfpost.py` and `*_post.py`), `wired.py` (the command bench `wired`, which puts the drawn wiring's
  resistance back into the extraction and runs the noise and sparams decks on it), `plot.py`,
  `crossings.toml` (the crossing corners, run outside CI),
  and `checks.toml` with `twotone.sp` and `monocycle.sp` (the transients of `make transients`).
- `model/`: `lna_model.py` (the equations), `fit.py` (poles, noise terms and cubics), `bench.py` (the
  command bench `model`), `pulse.py` (`make pulse`) and `decks/` (the block decks it runs).
- `signoff/`: `ouruwb.limits.toml` and `core.limits.toml` (locked copies), `ouruwb.toml` (the core with
  its layout, benches, own rows and faults), `core.toml` (the drawn core: DRC, LVS, extraction, its row
  and the layout fault), `pending`.
- `doc/`: `datasheet.md`, `design_review.rst` (the review table), `review_detail.md` (each review
  finding's figures, reasoning and runs), `failures.md` (design failures,
  cause and fix), `mismatch.md`, `iref.md`, `wiring_iref.md`, `wiring_mismatch.md`, `pins.md`, `crossings.md`
  and `transients.md` (recorded runs), the
  plots (`fig_sparams.png`, `fig_nf.png`, `fig_p1db.png` and `fig_recovery.png`, drawn by
  `benches/plot.py` from a tt run, as `make sparams`, `make noise`, `make p1db` and `make recovery`
  do into `build/tt/`; `fig_pulse.png` after `make pulse CORNER=tt`), and
  `fig_layout.png` (drawn by `make layout` from the GDS with `tools/layout_png.py`).
- `tools/`: `readme_table.py` writes the table above from a run's `spec/values.csv` (and a schematic
  run's), `sweep.py` makes the mismatch, IREF and pad-tolerance records, and `layout_png.py` draws the layout plot.
