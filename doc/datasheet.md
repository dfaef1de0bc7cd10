# ouruwb datasheet

ouruwb is a low-noise amplifier for 3.5 to 8.5 GHz on IHP SG13G2, built for the receive channel of an
impulse-radar imaging sensor. It runs from one supply of 1.62 to 1.98 V over −40 to 85 °C, takes a PTAT
reference current at IREF, and has 50 Ω input and output ports. It is untrimmed.

## 1. Description

The input device is part of a third-order T high-pass. Series C1, shunt L1 and a series arm made of Cext
in series with Q1's own input capacitance form the T, which is terminated by the real part at Q1's base.
The T sets the lower band edge, the input match and the rejection at 1.8 GHz. Q1 is an npn13G2 cascode
input with inductive emitter degeneration (Le). Above the edge its transconductance falls with
frequency, and a shunt-peaked load (Lp with an rsil resistor, damped by an rppd resistor) rises to
offset the fall. The load pole with the follower's input capacitance sets the upper edge. An emitter
follower, AC-coupled through a series resistor and a MIM capacitor, drives the 50 Ω output. A PTAT
mirror biases Q1 at 10 × IREF and the follower's current sink at 15 × IREF.

Q2's base is bypassed in part to Q1's emitter (C_byp) and in part to VEE through a damped capacitor
(C_hf with R_hf). In band, Q1's collector then follows its emitter, which lowers the Miller shunt of
Q1's collector-base capacitance at the base and keeps ground bounce out of the input. The share to VEE
also takes B2's noise current (Q2's base resistance, R_b2 and R_hf) to VEE instead of into E1 through
C_byp, where Le would turn it into a voltage in Q1's loop, so C_hf is large and R_hf small. Two small
base stoppers keep the stability factor above 1 up to 30 GHz. R_b2 acts in Q2's base, and R_stop acts
between Cext and Q1's base, where the emitter's wiring capacitance resonates with Le near 33 GHz.

A limiter with two detectors holds the npn13G2s under a strong close-range echo, whose edges last a
fraction of a nanosecond. When Q1 cuts off on a strong negative swing, Lp's current throws OUT about
1 V above VCC within the cycle. C_k carries OUT's rise onto K, the bases of both detectors. The fast
detector Q_f has its collector on C1: it pulls C1, so Q2 conducts again and takes Lp's current to VEE
within the cycle. The slow detector Q_d has its collector on B1: under a held tone it pulls Q1's bias
down against R_iso (750 Ω) over nanoseconds, so the mean current in Lp does not creep up. Both idle at
nanoamps, since K sits about 7 Vt below B1. Q2's base B2 sits at VCC (R1 only, no divider), so C1 sits
a Vbe below VCC and Q1 takes its share of the swing. After a burst, B1 refills through R_iso within the
recovery limit. The limiter holds every npn13G2 to 1.5 V up to −10 dBm, for tones and for pulses, at
every corner; 0 dBm is above that rating (section 2, Absolute maximum input).

A second-order all-pass between the follower and the RFOUT pad flattens the group delay. The T's
third-order edge, which the rejection at 1.8 GHz needs, made the delay fall from about 139 ps at
3.5 GHz to about 78 ps at 8.5 GHz at tt, and a minimum-phase stage cannot undo that without giving up
the edge. The all-pass is a constant-resistance bridged T in 50 Ω: two series coils from the core's RFOUT
to the pad, a bridging capacitor C_b across them, and from their tap a shunt coil in series with a
capacitor C to ground. It adds 55 to 58 ps more delay at 8.5 GHz than at 3.5 GHz and presents 50 Ω to
the follower at every frequency. The two capacitors are drawn in the core, and the coils sit outside
it with the other coils. A further coil L_o matches the output pad to 50 Ω, since the pad's
reflection would otherwise turn against the follower's own and cost flatness.

The block diagram below shows the signal path. The coils sit outside the drawn core, each on a
separate route.

```
                 N1 ── L1* ── VEE          E1 ── Le* ── VEE     LP ── Lp* ── VCC
                 │                         │                    │
 RFIN ──[ T high-pass: C1, Cext, R_stop ]──B1──[ cascode: Q1, Q2, R_L, R_d ]──OUT──[ follower: Q3, R_o, Cout ]──┐
                                           │     B2: R1 from VCC,                       │                       │
                                           │     C_byp to E1, C_hf + R_hf to VEE        Q4 sink (15 x IREF)     │
                                        R_iso                                           │ VB3                   │
 IREF ──────────────────────[ bias: Qref (diode), R_B, R_E, R_b3 ]──────────────────────┘                       │
                                                                                                                │
                                                      ┌──────────────── C_b (EQO) ─────────────────┐            │
 RFOUT pad ── L_o* ───────────────────────────────────┴── La2* ──┬── La1* ───────────────────────────┴────────────┘
                                                                 Lm* ── C (EQC, EQG) ── VEE
 * coil: lumped L with series R, Q = 10 at 6 GHz, off the core
```

The core holds everything except the coils and measures 300 × 300 µm. It is drawn by one
klayout.db script. The HBTs share one matched array in which Qref's four rows sit inside Q1's column
of sixteen, four Nx=1 units in each row at 5.6 µm pitch, with Q4's twenty-four beside them and a dummy
at each column's end. The input pair is wired for noise: R_stop's units have cuts along both
contacts, B1 runs on Metal4 and Metal5 fed near its middle, C1 runs on Metal2 to Metal5, E1 also on
TopMetal1, and Q2's base strips are strapped on Metal2. The block values are given in the table
below, as the cells hold them.

| block | device | value | purpose |
|---|---|---|---|
| T high-pass | C1, Cext | 1.16 pF, 3.37 pF (cap_cmim) | series arms of the T |
| T high-pass | R_stop | 3.5 Ω (four rppd units in parallel) | input real part positive near 33 GHz |
| cascode | Q1 | 16 × npn13G2 Nx=10 | input device, 10 × IREF |
| cascode | Q2 | 3 × npn13G2 Nx=10 | cascode device |
| cascode | R_L, R_d | 11.5 Ω rsil, 211 Ω rppd | shunt-peaked load and its damping |
| cascode | R1 | 1.27 kΩ rppd | B2 at VCC less Q2's base current |
| cascode | C_byp, C_hf, R_hf, R_b2 | 0.47 pF, 0.49 pF (18 × 18 µm), 14.1 Ω, 2.9 Ω | cascode base bypass and stopper; C_hf with R_hf also carries B2's noise current to VEE |
| cascode | R_bl2 | 9.2 kΩ rppd | IREF-off bleed at Q2's emitter |
| follower | Q3 | 1 × npn13G2 Nx=10 | emitter follower |
| follower | R_o, Cout | 4.0 Ω rppd, 4 pF | series output and DC block |
| follower | R_bl, R_bl3 | 1 kΩ at RFOUT, 20 kΩ at Q3's emitter | stability at 0.1 GHz, IREF-off bleed |
| follower | Q4 | 24 × npn13G2 Nx=10, 18.3 Ω each | current sink, 15 × IREF |
| bias | Qref, R_E | 16 × npn13G2 Nx=1, 9.6 Ω | reference at Q1's current density, as many instances as Q1 |
| bias | R_B, R_Bc, R_iso, R_b3 | 10 × 750 Ω, 2.72 kΩ, 750 Ω, 500 Ω | base feed, base-current return, isolation and B1's refill after a burst |
| limiter | Q_f | npn13G2 Nx=6, collector on C1 | fast detector: gives Lp's flyback a path through Q2 within a cycle |
| limiter | Q_d | npn13G2 Nx=1, collector on B1 | slow detector: pulls B1 down under a held tone |
| limiter | C_k | 97 fF (cap_cmim) | couples OUT's rise onto K; 7 fF more on OUT than the one-detector limiter |
| limiter | R_k, Q_o, R_eo | 4 × 4.4 kΩ, npn13G2 Nx=1, 3 kΩ | K's bias, about 7 Vt below B1 (I_o about 10 µA, PTAT) |
| bias | C_dec, C_vb3, C_B | 5 pF, 2 pF, 0.1 pF | decoupling of X and VB3, loop damping |
| equaliser | C_b, C | 0.21 pF, 0.50 pF (cap_cmim) | bridge and shunt capacitors of the all-pass; C 8 % under the T-coil formula's 0.55 pF |
| core | supply decoupling | 25.5 pF with 5.3 Ω in series | damped against the supply route |

## 2. Pins

The IP's pins are listed in the table below. RFIN and RFOUT are the chip's pads: every bench carries
the pad and the kit's ESD pair at both, outside the drawn core like the coils (`cells/pins.sp`, in
`lna_board`).

| pin | type | description | condition |
|---|---|---|---|
| RFIN | RF input, pad | pad and ESD pair, then a 0.42 nH series coil (Q = 10) into the T high-pass | 50 Ω source, DC blocked by C1 |
| RFOUT | RF output, pad | pad and ESD pair, reached from the follower's output through the all-pass and L_o | 50 Ω load, DC blocked by Cout, 1 kΩ to VEE |
| EQO | RF, to coils | C_b's top plate, to the far end of the all-pass's arms | no DC path |
| EQC | RF, to a coil | C's top plate, to the all-pass's shunt coil | no DC path |
| EQG | ground | C's bottom plate, to the ground plane on a route of its own | not to be joined to VEE inside the core |
| VCC | supply | supply and the load coil's return | 1.62 to 1.98 V, rise time of 20 ns or more, decoupled to VEE where Lp returns (section 3) |
| VEE | ground | ground and substrate | joined to the ports' and coils' ground within 15 pH |
| IREF | bias input | reference current into the diode-connected Qref | 0.50 mA·T/300.15 K (PTAT) ±5 %, sourced from VCC |

**Pad and ESD the design was fitted with.** The kit's `bondpad` is an empty placeholder, so the pad is
estimated from the kit's Magic layer values for TopMetal2 (3.233 aF/µm² to substrate and 31.175 aF/µm
of edge): the kit's usual pad, an 80 µm octagon on TopMetal2 alone (5302 µm², 265 µm of edge), is
25.4 fF, and its 50 × 10 µm lead adds 5.3 fF, so each pad is 31 fF. The ESD pair is the kit's
`diodevdd_2kv` (pad to VCC) and `diodevss_2kv` (VEE to pad), about 20 fF and 33 fF with the pad at 0 V
and VCC at 1.8 V. At RFIN a 0.42 nH coil with Q = 10 between the pad and the core's RFIN takes the pad's
shunt capacitance into the input network; with L1 at 1.55 nH it holds S11 from 6 to 8.5 GHz.

**Tolerance.** `make pins` (the record "Pad tolerance", extracted, on a copy of the tree of dc9f7b9)
adds 25 and 50 fF at RFIN beyond the fitted pad at ff, ff_slowrc, ss and x_slowhbt_fastrc_hot. All 96
judged cells meet their limits: S11 is −9.40, −8.79 and −8.22 dB at worst with 0, 25 and 50 fF more
(ff), NF 4.95, 4.95 and 4.96 dB at ss and 4.94, 4.95 and 4.97 dB at x_slowhbt_fastrc_hot, and NF with
the wiring's resistance 5.22 dB at ss with each and 5.20, 5.21 and 5.23 dB at x_slowhbt_fastrc_hot.
The design therefore tolerates 50 fF at RFIN beyond the fitted pad at those corners; the other two
corners were not run with it. CI holds the own row s11_pad, S11 at most −8.5 dB with 25 fF more, at
all six corners (section 4).

**Absolute maximum input.** −10 dBm available at RFIN, for a tone anywhere in 3.5–8.5 GHz and for a
6 GHz monocycle train of the same peak EMF, either polarity, at every corner. At that level every
npn13G2 holds 1.5 V on every peak from the first cycle (extracted):

- tones at 6 GHz, locked row vce_overdrive: 1.320 V at worst (Q4, ff_slowrc; `make check` on the tree
  of c515ec0);
- tones at 3.5 and 8.5 GHz: 1.302 V at worst (ff_slowrc, 8.5 GHz; from the record of this circuit,
  `make strong` on a copy of the tree of dc9f7b9, whose method the Strong echoes record gives in
  section 4);
- monocycles, locked row vce_pulse: 1.288 V at worst (Q4, ff_slowrc; `make check`), and turned over
  1.283 V (ff_slowrc; from the record of this circuit, method in the Strong echoes record, section 3).

At 0 dBm, the level the specification names, the limit is not met: a 6 GHz tone reads 1.536 to
1.623 V in its first cycles at every corner (`make check`), 3.5 GHz up to 1.900 V (ss_cold; from the
record of this circuit), and monocycles 1.530 V at ss_cold (1.405 to 1.486 V at the other corners,
`make check`; turned over, 1.444 V at worst, from the record of this circuit). Both rows stand in
`signoff/pending` after three recorded attempts (Design failures, entries 54–56). The 0 dBm figures
are not converged in the time step to better than about 0.07 V (0.069 V at ss_cold for the tone,
from the record of this circuit: `make convergence` on a copy of the tree of dc9f7b9, Strong echoes
record, section 2); the −10 dBm figures are, within 1 mV. The kit's card gives
npn13G2 a vce_max of 1.6 V, which the 0 dBm tone passes too (1.623 V at ss_cold, up to 1.900 V at
3.5 GHz). The review's scratch runs before the limiter (design review,
section 7, row P9) found the collector-substrate junctions forward at ss_cold and Q3's base-emitter
reversed by 1.22 V at ff at 0 dBm; they were not run again. Above 0 dBm nothing was run.

**Strong signals.** After a train of four 0 dBm monocycles the gain of a −40 dBm probe at 4 GHz is back
within 1 dB 2.28 to 11.14 ns after the last pulse (x_slowhbt_fastrc_hot and ff_slowrc). Under a CW
blocker at 3.5 GHz a −40 dBm probe at 6 GHz loses, at worst over the six corners, 0.12 dB at −30 dBm,
0.43 dB at −25 dBm, 2.37 dB at −20 dBm, 9.10 dB at −15 dBm and 14.33 dB at −10 dBm. Both are from the
record of this circuit (`make strong` on a copy of the tree of dc9f7b9, extracted; the method is in
the Strong echoes record, sections 5 and 6).

**Recovery after a strong echo.** After a 0 dBm, 6 GHz burst of 5 ns, the gain of a −40 dBm probe at
4 GHz is back within 1 dB of its value before the burst after the times in the table below (own row
recovery_ns, limit 20 ns, `make check` on the tree of c515ec0, extracted). The figure is taken at
a 0.625 ps step; finer steps read it longer (Design failures, entry 38: at ss_cold on the cells 12.2 ns
at 0.65 ps and 14.8 ns at 0.325 ps, before the limiter, with R_iso at 1.5 kΩ).

| corner | tt | ss | ss_cold | ff | ff_slowrc | x_slowhbt_fastrc_hot |
|---|---|---|---|---|---|---|
| recovery (ns), limit 20 | 11.91 | 11.54 | 15.16 | 11.68 | 16.29 | 8.41 |
| probe gain before the burst (dB) | 10.67 | 10.07 | 10.20 | 11.16 | 11.75 | 9.30 |
| probe gain's dip during the burst (dB) | 15.37 | 15.32 | 15.36 | 16.71 | 19.35 | 13.81 |

The probe's gain through the burst at tt is plotted in Figure 6 (section 6; `benches/plot.py recovery`
on the tt run of the same `make check`).

The core also brings out three coil terminals on its edge, beside the all-pass's three. The coils are lumped inductors with a
fixed series resistance that gives Q = 10 at 6 GHz, as the specification prescribes, and they are part
of all benches. Their values and routes are given in the table below.

| terminal | coil | inductance | series R (Q = 10 at 6 GHz) | route to the core (estimated) |
|---|---|---|---|---|
| N1 | L1, N1 to VEE | 1.55 nH | 5.84 Ω | 30 pH, 55 mΩ |
| E1 | Le, E1 to VEE | 0.19 nH | 0.72 Ω | 80 pH, 0.225 Ω, the core's emitter rail (0.17 Ω) included |
| LP | Lp, VCC to LP | 1.9 nH | 7.16 Ω | 73 pH, 0.56 Ω, the core's riser included |
| RFOUT | La1, RFOUT to the tap | 0.69 nH | 2.60 Ω | 50 pH, 55 mΩ |
| EQO | La2, the tap to EQO's route and L_o | 0.69 nH | 2.60 Ω | 50 pH, 55 mΩ from EQO |
| EQC | Lm, the tap to EQC | 0.13 nH | 0.49 Ω | 50 pH, 55 mΩ; EQG has 50 pH and 55 mΩ to the plane |
| RFOUT pad | L_o, the arms' end to the pad | 0.16 nH | 0.60 Ω | 50 pH, 55 mΩ to the pad |

The VCC route is estimated at 60 pH and 55 mΩ, and the ground route at 10 pH and 5 mΩ. RFIN, N1 and
IREF are on the core's left edge, E1 and VEE on its lower edge (Le returns to VEE beside E1), LP and VCC
on its upper edge, and RFOUT, EQO, EQC and EQG on its right edge. The coils and routes are modelled by `lna_board` in
`cells/board.sp`.

## 3. Operating conditions

The figures in this datasheet hold only within the conditions in the table below.

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply VCC | 1.62 | 1.80 | 1.98 | V | rise time of 20 ns or more, decoupled to VEE where Lp returns |
| temperature | −40 | 27 | 85 | °C | |
| IREF | 0.95 | 1.00 | 1.05 | × 0.50 mA·T/300.15 K | PTAT, drawn from VCC, its power counted |
| source and load impedance | | 50 | | Ω | |
| ground route from VEE to the ports' and coils' ground | | 10 | 15 | pH | |
| coil Q at 6 GHz | | 10 | | | every coil as in section 2 |

At 27 °C IREF is 0.50 mA, so Q1 runs near 5 mA and Q3 near 7.5 mA. A VCC ramp faster than 20 ns is
outside the conditions because the cascode base lags VCC. With a 1 ns ramp, Q2 reached 1.90 to 1.93 V
at ff and ff_slowrc in a scratch transient (doc/design_review.rst, row C6). The ground route matters to
the input match, as section 9 states.

Lp returns to VCC outside the core, so the load's signal current closes through whatever feeds VCC
at that node. VCC must therefore be decoupled to VEE at the node where Lp returns. Every figure in
this datasheet is taken with an ideal supply at that node.

## 4. Electrical characteristics

The corners are listed in the table below. The first five are the specification's locked corners, and
the sixth is a crossing of the specification's ranges that the project holds as a corner of its own.

| corner | HBT | resistors and MIM | VCC | temperature |
|---|---|---|---|---|
| tt | typical | typical | 1.80 V | 27 °C |
| ss | slow | slow | 1.62 V | 85 °C |
| ss_cold | slow | slow | 1.62 V | −40 °C |
| ff | fast | fast | 1.98 V | −40 °C |
| ff_slowrc | fast | slow | 1.98 V | −40 °C |
| x_slowhbt_fastrc_hot | slow | fast | 1.62 V | 85 °C |

The figures below are measured with a 50 Ω source and load, the coils and routes of section 2 and the
nominal IREF. Each is the worst over the run's points at that corner. Two runs supply the figures,
of four kinds.

- **Extracted** figures come from `make check` (`signoff run signoff/ouruwb.toml`) on the tree of
  c515ec0, whose circuit and layout are those of the margin change (dc9f7b9) that this datasheet
  describes; c515ec0 changed only the p1db bench's schedule, with every printed figure unchanged
  (Design failures, entries 63 and 64). The benches simulate the Magic extraction of the drawn core
  (wiring capacitance only) with the coils and routes around it.
- **Extracted, wired** figures come from the bench `wired` in the same `make check`. It puts the
  resistance of the straps and via stacks that the layout script records (B1, R_stop's two sides, E1,
  C1, Q2's base network and Q3's collector) back into the extraction, at the kit's typical sheet and
  cut values (at the high-end values for the row nf_wired_high), and runs the noise and sparams decks
  on it. The other rows are not run with it.
- **Model** figures come from the command bench `model` in the same `make check`, the model of
  section 5 fitted on the extracted core's block decks at each corner.
- **Schematic** figures come from `make schematic` on a copy of the tree of dc9f7b9, which runs the
  benches and the model at tt on the cells, without wiring. In the column "tt, schematic", a model
  line is the model fitted on the cells in that run.

The specification's rows, with the project's own rows, are given in the table below (figures from
`make check` on the tree of c515ec0; the schematic column from `make schematic` on a copy of the tree
of dc9f7b9). Figures in bold miss their limit and stand in `signoff/pending`. The own rows
peak_s21_wired, nf_wired, nf_wired_high, flatness_budget and s11_pad hold the margin budgets of the
architecture ("What the radar adds"), and flatness_allpass and nf_wired_mismatch hold flatness and NF
over the all-pass shunt C's tolerance and over mismatch.

| row | limit | figure | tt | ss | ss_cold | ff | ff_slowrc | x_slowhbt_fastrc_hot | tt, schematic |
|---|---|---|---|---|---|---|---|---|---|
| peak S21 (dB), 0.1 to 30 GHz | ≥ 9 | extracted | 11.85 | 11.09 | 11.62 | 12.33 | 13.42 | 9.99 | 11.57 |
| peak S21 (dB), own row peak_s21_wired | ≥ 9.5 | extracted, wired | 11.6 | 10.82 | 11.36 | 12.1 | 13.2 | 9.72 | n/a |
| peak S21 (dB), own row model_peak_s21 | ≥ 9 | model | 11.85 | 11.09 | 11.6 | 12.34 | 13.42 | 10.02 | 11.57 |
| flatness (dB), 3.5 to 8.5 GHz | ≤ 3 | extracted | 2.0 | 2.3 | 2.22 | 2.13 | 2.6 | 2.22 | 1.87 |
| flatness (dB), own row flatness_budget | ≤ 2.8 | extracted | 2.0 | 2.3 | 2.22 | 2.13 | 2.6 | 2.22 | 1.87 |
| flatness (dB) with the all-pass shunt C 10 % under / over, own row flatness_allpass | ≤ 3 | extracted | 1.76 / 2.36 | 2.3 / 2.55 | 1.95 / 2.54 | 1.76 / 2.55 | 2.2 / 2.93 | 2.69 / 2.16 | 1.46 / 2.3 |
| S11 (dB), 3.5 to 8.5 GHz | ≤ −8 | extracted | -10.17 | -10.76 | -10.54 | -9.4 | -9.95 | -9.62 | -13.81 |
| S11 (dB) with 25 fF at RFIN beyond the fitted pad, own row s11_pad | ≤ −8.5 | extracted | -9.5 | -10.07 | -9.85 | -8.79 | -9.27 | -9.03 | -12.76 |
| rejection at 1.8 GHz (dB) | ≥ 10 | extracted | 12.93 | 11.34 | 12.46 | 14.44 | 13.2 | 12.9 | 12.58 |
| mu, 0.1 to 30 GHz | > 1 | extracted | 1.115 | 1.108 | 1.109 | 1.124 | 1.108 | 1.124 | 1.115 |
| NF (dB), 3.5 to 8.5 GHz | ≤ 5.5 | extracted | 3.77 | 4.95 | 3.6 | 2.82 | 2.72 | 4.94 | 3.48 |
| NF (dB), own row nf_wired | ≤ 5.3 | extracted, wired | 4.0 | 5.22 | 3.82 | 3.0 | 2.92 | 5.2 | n/a |
| NF (dB), kit's high-end wiring values, own row nf_wired_high | ≤ 5.5 | extracted, wired | 4.14 | 5.37 | 3.95 | 3.1 | 3.03 | 5.35 | n/a |
| NF (dB), own row nf_wired_mismatch | ≤ 5.5 | extracted, wired, worst of 10 | n/a | 5.36 | n/a | n/a | n/a | n/a | n/a |
| input P1dB at 6 GHz (dBm) | ≥ −24 | extracted | -19.83 | -17.98 | -21.87 | -22.26 | -22.74 | -17.44 | -18.98 |
| VCE of any npn13G2 (V), up to P1dB | ≤ 1.5 | extracted | 1.08 | 1.105 | 1.076 | 1.163 | 1.167 | 1.082 | 1.091 |
| VCE of any npn13G2 (V), 6 GHz tone of −10 dBm from its first cycle, row vce_overdrive | ≤ 1.5 | extracted | 1.246 | 1.175 | 1.304 | 1.312 | 1.32 | 1.153 | 1.235 |
| the same at 0 dBm (pending) | ≤ 1.5 | extracted | **1.564** | **1.546** | **1.623** | **1.562** | **1.556** | **1.536** | **1.645** |
| VCE of any npn13G2 (V), four 6 GHz monocycles of −10 dBm peak EMF, row vce_pulse | ≤ 1.5 | extracted | 1.142 | 1.138 | 1.203 | 1.28 | 1.288 | 1.112 | 1.131 |
| the same at 0 dBm (pending) | ≤ 1.5 | extracted | 1.455 | 1.413 | **1.53** | 1.472 | 1.486 | 1.405 | 1.477 |
| recovery after a 0 dBm burst (ns), own row recovery_ns | ≤ 20 | extracted | 11.91 | 11.54 | 15.16 | 11.68 | 16.29 | 8.41 | 11.91 |
| power (mW) | ≤ 26 at tt | extracted | 23.1 | n/a | n/a | n/a | n/a | n/a | 23.1 |
| VCE with IREF off (V), own row vce_iref_off | ≤ 1.5 | extracted | 1.349 | 1.342 | 1.342 | 1.353 | 1.359 | 1.336 | 1.349 |
| peak S21 (dB), mismatch | ≥ 9 | extracted, worst of 20 | 11.63 | n/a | n/a | n/a | n/a | n/a | not run |
| flatness (dB) | ≤ 3 | model | 1.99 | 2.28 | 2.18 | 2.15 | 2.60 | 2.23 | 1.85 |
| NF (dB) | ≤ 5.5 | model | 3.75 | 4.91 | 3.57 | 2.76 | 2.71 | 4.90 | 3.42 |

Every row is met at every corner in these runs, with the pads, the limiter and the group-delay
equaliser in every bench, except vce_overdrive and vce_pulse at 0 dBm: a 0 dBm tone misses 1.5 V at
every corner in its first cycles, and 0 dBm monocycles miss at ss_cold (1.530 V). Both rows stand
pending after three recorded attempts (Design failures, entries 54–56), and the absolute maximum input
is rated at −10 dBm (section 2). The mismatch rows are defined at one corner each (peak S21 at tt,
NF with the wiring at ss), and the power row is bounded at tt only, so their other cells are n/a.
`make schematic` runs no mismatch samples, and the wired bench needs the drawing, so it has no
schematic figure. The row vce_iref_off is taken with IREF off and VCC at 1.98 V at each corner's
process, at 85 °C and −40 °C; the table gives the 85 °C figure, which is the higher at each corner.
The stability factor mu has its minimum at 0.1 GHz at all six corners.

The thinnest margins of the met rows (extracted) are:

- NF with the wiring's resistance, 5.22 dB at ss and 5.20 dB at x_slowhbt_fastrc_hot against the
  5.3 dB budget, at 8.5 GHz; 5.37 dB at ss with the kit's high-end wiring values, and 5.36 dB in the
  worst of the ten mismatch samples at ss, both against 5.5 dB (three of the ten samples read 5.31 to
  5.36 dB, over the 5.3 dB budget, which is held at nominal only);
- flatness with the all-pass shunt C 10 % high, 2.93 dB at ff_slowrc against 3 dB, and flatness at
  nominal C, 2.60 dB at ff_slowrc against the 2.8 dB budget;
- S11 with 25 fF more at RFIN, −8.79 dB at ff against −8.5 dB;
- peak S21 with the wiring's resistance, 9.72 dB at x_slowhbt_fastrc_hot against 9.5 dB;
- VCE with IREF off (1.359 V) and recovery at ff_slowrc (16.29 ns);
- the stretch row gd_spread, 39.0 ps at ss_cold against 40 ps (the model table below).

Where the NF goes at its worst point, ss at 8.5 GHz, the breakdown by element (`make noise_breakdown`
on a copy of the tree of dc9f7b9, extracted; NF 4.947 dB; the cost of an element is NF less NF without
its noise) gives Q2 0.815 dB, Q1 0.734 dB, R_d 0.296 dB, R_stop 0.165 dB, Q3 0.139 dB, R_b2 0.137 dB,
R_hf 0.126 dB and R_iso 0.113 dB; L1, R_L, Le and the RFIN coil cost 0.058 to 0.073 dB each.

The specification states input P1dB on the schematic at every corner. CI holds the row on the
extraction, and `make schematic` holds it on the cells at tt. The p1db bench on the cells at all six
corners was last run before the pads and the limiter (`signoff sim signoff/ouruwb.toml p1db --corner
tt,ss,ss_cold,ff,ff_slowrc,x_slowhbt_fastrc_hot --schematic --samples 0 -j 2 --out
build/p1db_schematic`), and not again; its figures then were −18.71 (tt) to −21.2 dBm (ff_slowrc).

The operating point at tt (extracted, from the sparams and power benches of `make check` on the tree
of c515ec0) is given in the table below.

| quantity | value |
|---|---|
| IREF | 0.50 mA |
| Q1 collector current | 4.99 mA (9.98 × IREF) |
| core VCC current (the cascode through Lp and R_d, and Q3) | 7.68 mA |
| VCE of Q1, Q2, Q3, Q4, Qref | 0.981, 0.725, 0.948, 0.846, 0.762 V |
| frequency of peak S21 | 6.166 GHz |

The rows that come from the model are given in the table below (`make check` on the tree of c515ec0). Peak S21
of the transistors is the whole extracted amplifier simulated by the model bench on a separate
frequency grid from 0.2 to 30 GHz, so it can differ from the sparams figure above by 0.01 dB.

| row | limit | tt | ss | ss_cold | ff | ff_slowrc | x_slowhbt_fastrc_hot |
|---|---|---|---|---|---|---|---|
| peak S21 of the transistors (dB) | none | 11.85 | 11.10 | 11.62 | 12.33 | 13.42 | 10.00 |
| model_match (dB) | ≤ 0.5 | 0.001 | 0.002 | 0.025 | 0.011 | 0.001 | 0.027 |
| iip3 (dBm), stretch | ≥ −12 | -5.33 | -4.26 | -7.37 | -7.44 | -7.67 | -3.93 |
| gd_spread (ps), stretch | ≤ 40 | 32.5 | 35.7 | 39.0 | 30.7 | 38.7 | 30.1 |
| group-delay spread of the transistors (ps), extracted | none | 33.2 | 36.5 | 39.6 | 33.0 | 39.0 | 32.2 |
| ringing (dB) | none | 24.3 | 24.7 | 24.4 | 23.8 | 24.9 | 23.0 |


The model agrees with the transistors' peak S21 within 0.027 dB at every corner, and the IIP3 stretch
row is met with at least 4.33 dB of margin. The group-delay spread stretch row is met at every corner,
with 1.0 ps of margin at ss_cold and 1.3 ps at ff_slowrc: the all-pass's smaller C, taken for
flatness over its tolerance, cost about 5 ps of it (Design failures, entry 61). Ringing has no limit
and is defined in section 6.

The group delay of the model at 3.5, 6 and 8.5 GHz is given in the table below (`make check` on the
tree of c515ec0, model), beside the all-pass's share. The share is the delay of the network from the core's
RFOUT to the pad (the two capacitors as the cells hold them, the coils and routes, L_o and the pad)
less that of the route and pad which it replaced, and its loss is counted the same way (`make
equaliser` on a copy of the tree of dc9f7b9, schematic capacitors, C at 0.50 pF).

| corner | 3.5 GHz (ps) | 6 GHz (ps) | 8.5 GHz (ps) | equaliser's share at 3.5 / 6 / 8.5 GHz (ps) | equaliser's loss at 3.5 / 6 / 8.5 GHz (dB) |
|---|---|---|---|---|---|
| tt | 175.4 | 162.6 | 184.1 | 39.0 / 66.7 / 96.8 | 0.65 / 1.07 / 1.47 |
| ss | 173.7 | 174.9 | 185.5 | 42.1 / 74.9 / 99.9 | 0.68 / 1.17 / 1.51 |
| ss_cold | 174.7 | 175.5 | 188.3 | 42.1 / 74.8 / 99.9 | 0.68 / 1.17 / 1.51 |
| ff | 179.2 | 151.8 | 176.0 | 35.9 / 58.8 / 90.7 | 0.64 / 0.99 / 1.40 |
| ff_slowrc | 168.9 | 167.6 | 187.0 | 42.1 / 74.8 / 99.9 | 0.68 / 1.17 / 1.51 |
| x_slowhbt_fastrc_hot | 183.9 | 157.7 | 175.3 | 35.9 / 58.9 / 90.7 | 0.64 / 1.00 / 1.40 |

Before the all-pass the model's delay fell by 49 to 73 ps from 3.5 to 8.5 GHz (f119fc5). The share
rises by 54.8 to 57.8 ps over the same span, and the MIM corner sets it, since the coils do not vary.
At the slow-MIM corners (ss, ss_cold, ff_slowrc) the model's delay at 8.5 GHz sits 11.8 to 18.1 ps
above that at 3.5 GHz, at tt 8.7 ps above, and at ff and x_slowhbt_fastrc_hot 3.2 and 8.6 ps below.
The monocycle of section 6 through the model at each corner is summarised in the table below, beside
the same model bench on the circuit before the equaliser (f119fc5: gd_spread and ringing as `make check`
of 21efc7e printed them, the width from the model bench run again on that tree). The −10 dB width is the time
that the envelope of RFOUT stays within 10 dB of its peak.

| corner | gd_spread (ps), limit 40 | ringing (dB) | −10 dB width (ps) | gd_spread before the equaliser (ps) | ringing before (dB) | −10 dB width before (ps) |
|---|---|---|---|---|---|---|
| tt | 32.5 | 24.3 | 187.7 | 60.1 | 18.0 | 198.5 |
| ss | 35.7 | 24.7 | 192.2 | 54.4 | 20.7 | 199.7 |
| ss_cold | 39.0 | 24.4 | 193.2 | 53.9 | 18.5 | 200.2 |
| ff | 30.7 | 23.8 | 183.7 | 68.6 | 15.7 | 199.1 |
| ff_slowrc | 38.7 | 24.9 | 187.8 | 49.4 | 18.3 | 193.8 |
| x_slowhbt_fastrc_hot | 30.1 | 23.0 | 187.7 | 73.2 | 17.1 | 204.5 |

The equaliser takes the worst spread from 73.2 to 39.0 ps and the worst ringing from 15.7 to 23.0 dB
below the peak, and it narrows the pulse by up to 16.8 ps (x_slowhbt_fastrc_hot).

## 5. The model

The model in `model/lna_model.py` describes the amplifier as three blocks in cascade. Each block is a
ratio of polynomials in s, fitted at the corner of the run to a deck that drives and probes the
extracted core at its inner nets:

```
S21(f) = 2 · Y_T(f) · Z_L(f) · A_f(f)

Y_T  source EMF to the cascode's current into OUT, with OUT held at AC ground   (T, Q1, Le, Q2, C_byp)
Z_L  impedance at OUT                                                           (Lp, R_L, R_d, Q2, Q3's input)
A_f  voltage gain from OUT to RFOUT into 50 Ω                                   (Q3, Q4, R_o, Cout, the all-pass, L_o)
```

The factor 2 turns the output voltage per volt of source EMF into S21. The cut between the blocks is
at OUT. Q2's base is bypassed to E1, so the input reaches OUT through both of Q2's terminals, and the
node between Q1 and Q2 (C1) is not a cut at which the input and the load separate. A first cut there
missed the amplifier by 2 dB at 8.5 GHz (Design failures, entry 27). The input block is fitted with
eight poles, the load with six, and the follower, which holds the all-pass, with seven zeros over eight
poles, since the all-pass's zeros lie in the right half-plane. A pole fitted in the right half-plane is
reflected into the left one. The bench fails if a block's fit misses its deck by more than 0.1 dB or
by more than 2 ps of group delay in band, because gd_spread reads the fit's phase. In `make check` on
the tree of c515ec0 the largest in-band fit errors were 0.039 dB and 0.98 ps (the load at
x_slowhbt_fastrc_hot).

The noise factor adds each block's own sources. ngspice's `.noise` at the held OUT gives each device's
share, which is split into the load's devices (R_L, R_d, Lp and its route) and all the others. The
follower's noise at RFOUT comes from the follower deck. With x = f / 6 GHz, R_S = 50 Ω and each density in
units of 4kT0:

```
F(f) = 1 + (n0 + n2·x² + n−2/x²)                       T, Q1, Le, Q2 and the bias
         + (g0 + g−2/x²) / (R_S·|Y_T|²)                 the load's current into OUT
         + (q0 + q2·x²)  / (R_S·|S21/2|²)                the follower's voltage at RFOUT
```

Each stage holds one cubic, y = u + c·u³, where u is the stage's linear output. The coefficient c comes
from a two-level transient at 4.25 GHz through each block deck (source EMF 4 mV then 40 mV for the
input, 0.1 mA then 1 mA into OUT for the load, 10 mV then 60 mV at OUT for the follower). The
fundamental at the two levels gives c = (4/3)·(y_large/u_large − 1)/u_large². A large signal passes
each stage linearly in the frequency domain and then through its cubic.

The figures follow from these equations.

- For the IIP3, two tones at 4 and 4.5 GHz, each −40 dBm available from 50 Ω, pass through the three
  stages. IIP3 = P_in + (P_fund − P_im3)/2, with the product at 3.5 GHz against the 4 GHz tone.
- The group-delay spread is the largest less the smallest −dφ/dω of the model's S21 at 101 points
  from 3.5 to 8.5 GHz.
- The ringing is that of the Gaussian monocycle of section 6 through the three stages.

The model's agreement with the transistors was checked in three ways. First, the model bench
simulates the whole extracted amplifier beside the fit, and the row model_match holds the difference of
the peaks to 0.5 dB. The worst difference is 0.027 dB, at x_slowhbt_fastrc_hot. Second, the model's
flatness and NF are within 0.04 dB and 0.06 dB of the extracted benches at every corner (section 4).
Third, two transients of the extracted core at tt and at ss_cold (the widest group-delay spread) were run once outside CI
by `make transients` on a copy of the tree of dc9f7b9 (from the record of this circuit; the method is
that of the record "ouruwb transients of the extracted core against the model", sections 2 and 3). At
tt they gave an IIP3 of −5.39 dBm on the lower side (4 and 3.5 GHz, the model's definition) and
−5.56 dBm on the upper side against the model's −5.33 dBm, a ringing of 24.1 dB against 24.3 dB and a
−10 dB width of 187.2 ps against 187.7 ps. At ss_cold they gave −7.22 and −7.42 dBm against the
model's −7.37 dBm, a ringing of 24.2 dB against 24.4 dB and a width of 192.5 ps against 193.2 ps; an
earlier run of the same command at x_slowhbt_fastrc_hot gave −3.10 and −3.23 dBm against the model's
−3.93 dBm. The model bench also prints the transistors' own group-delay spread (`amp_gd_spread_ps`,
extracted, on the sweep's points from 3.50 to 8.43 GHz). It lies 0.3 to 2.3 ps above the model's
(33.2 ps against 32.5 ps at tt, 33.0 ps against 30.7 ps at ff, 39.6 ps at worst at ss_cold).

## 6. Typical curves

Figures 1, 2 and 6 are extracted at tt, drawn by `benches/plot.py` from the tt runs of `make check`
on the tree of c515ec0. Figure 3 is extracted at tt, drawn by `make p1db` on the same tree, which runs
every step of the input sweep for the curve (CI's run ends past 1 dB of compression). Figure 4 is
the layout of the same tree, and Figure 5 is the model fitted on the extracted core at tt (`make pulse
CORNER=tt` on a copy of the tree of dc9f7b9).

![S-parameters and mu](fig_sparams.png)

Figure 1. S11, S21, S22 and mu from 0.1 to 30 GHz (extracted, tt; the sparams run of `make check` on
the tree of c515ec0).

![Noise figure](fig_nf.png)

Figure 2. Noise figure from 3.5 to 8.5 GHz with the source at 290 K (extracted, tt; the noise run of
`make check` on the tree of c515ec0).

![Input compression](fig_p1db.png)

Figure 3. Output power and gain at 6 GHz against available input power (extracted, tt; `make p1db`
on the tree of c515ec0, input P1dB −19.83 dBm as in CI's run).

![Drawn core](fig_layout.png)

Figure 4. The drawn core, 300 × 300 µm (layout, from `make layout` on the tree of c515ec0). The
all-pass's C (lower) and C_b (upper) sit at the right edge between the decoupling and C_out. Qref's
four rows, each of four Nx=1 units, sit among Q1's rows in the left column of the array.

![Monocycle through the model](fig_pulse.png)

Figure 5. A Gaussian monocycle through the model, source EMF and RFOUT into 50 Ω (model fitted on the
extracted core, tt, from `make pulse CORNER=tt` on a copy of the tree of dc9f7b9).

![Gain recovery](fig_recovery.png)

Figure 6. Gain of a −40 dBm probe at 4 GHz through a 0 dBm, 6 GHz burst of 5 ns, against time from the
burst's end (extracted, tt, own row recovery_ns; the recovery run of `make check` on the tree of
c515ec0).

The pulse's source EMF is the first derivative of a Gaussian, 10 mV at its peak, whose spectrum peaks
at 6 GHz. The ringing is the highest |RFOUT| from 150 ps after the main peak of |RFOUT| onward,
expressed in dB below that peak, so a larger figure means less ringing. Through a flat amplifier this
measure reads more than 60 dB. The tail that remains here follows the band-pass's undershoot after
the main lobe: from 150 ps after the main peak the highest |RFOUT| is the small dip near 1.37 ns in
Figure 5, 24.3 dB below the peak at tt. The −10 dB width of RFOUT's
envelope is 187.7 ps at tt, against 127.3 ps for the source EMF's own envelope.

Scattering parameters for use in a system simulation are written by `make touchstone`, which runs the
sparams bench at the six corners and leaves one extracted file per corner in
`build/touchstone/ouruwb_CORNER.s2p`. The files are generated and are not kept in the repository.

## 7. Mismatch, IREF, wiring, pad and crossing records

Seven records were run outside CI, each by one make target, and are kept in `doc/`. All their figures
are extracted, and all of them were made on a copy of the tree of dc9f7b9, the circuit of this
datasheet: the pad, mismatch, IREF and two wiring records hold their runs, and the crossings and
transients were run again on the same copy, from which the figures below are read (their records,
"ouruwb at the crossings of its ranges" and "ouruwb transients of the extracted core against the
model", give the method). The strong-echo records are in the Strong echoes record (section 2 above).

- **Pad tolerance** (the record "Pad tolerance"). `make pins` ran the sparams, noise and wired benches
  at ff, ff_slowrc, ss and x_slowhbt_fastrc_hot with 0, 25 and 50 fF at RFIN beyond the fitted pad.
  None of the 96 judged cells misses its limit; the thinnest are S11 −8.22 dB at ff and NF with the
  wiring 5.23 dB (against 5.3 dB) at x_slowhbt_fastrc_hot, both with 50 fF more.
- **Mismatch** (the record "Mismatch sweep: sparams at tt"). `make mismatch` ran 200 fixed-seed
  mismatch samples of the sparams bench at tt. All 200 samples were judged and all met every limit:
  none stopped at the bench's bias check (ic1_ratio 9.3 to 10.7, mean 9.98, sigma 0.261; the circuit
  before the margin change, with four Nx=4 Qref units, read sigma 0.40 and stopped 1 of 200; Design
  failures, entries 58 and 62). The worst samples read peak S21 11.40 dB, flatness 2.26 dB, S11
  −10.07 dB, rejection 12.56 dB and mu 1.111. CI itself runs 20 samples at tt for the row
  peak_s21_mismatch, all of which pass the check (peak S21 11.63 dB at worst).
- **IREF** (the record "IREF sweep: sparams, p1db"). `make iref` ran the sparams and p1db benches with
  IREF at 0.95 and 1.05 of nominal at ss, ff and ff_slowrc. None of the 42 judged cells misses its
  limit. The worst cells are S11 −9.36 dB (ff, ×1.05), flatness 2.65 dB (ff_slowrc, ×0.95) and input
  P1dB −22.87 dBm (ff_slowrc, ×0.95).
- **Wiring, IREF** (the record "IREF sweep: wired, noise"). `make wiring` ran the wired and noise
  benches at ss with IREF at 0.95 and 1.05 of nominal. NF with the wiring's resistance is 5.30 and
  5.15 dB (the first at the 5.3 dB budget of nf_wired), and 5.03 and 4.88 dB without it; peak S21 with
  the wiring 10.64 and 10.98 dB.
- **Wiring, mismatch** (the record "Mismatch sweep: wired at ss"). The same target ran 10 fixed-seed
  mismatch samples of the wired bench at ss. NF with the wiring's resistance lies between 5.18 and
  5.36 dB: all 10 meet 5.5 dB, the limit of the own row nf_wired_mismatch, which CI now runs on the
  same samples (the same figures in `make check`), and 7 of 10 meet the 5.3 dB budget that nf_wired
  holds at nominal. Peak S21 with the wiring is 10.60 dB at worst, and the worst current density is
  0.788 of the kit's limit (Q2's first emitter strap into C1, on Metal2, as the same sample's run in
  `make check` names it).
- **Crossings** (from the record of this circuit). `make crossings` ran each bench once at five
  crossings of the specification's ranges. All rows, with the own rows flatness_budget,
  flatness_allpass and s11_pad, were met and every bench passed its bias check. The thinnest figures
  are NF 4.94 dB and peak S21 9.99 dB with slow HBTs and fast passives at 85 °C, S11 −9.51 dB fast and
  hot on the lowest supply (−8.89 dB there with 25 fF more at RFIN), flatness 2.29 dB slow and cold on
  the highest supply, and 2.69 dB with slow HBTs and fast passives at 85 °C with the all-pass C 10 %
  low. The wired bench is not run at the crossings.
- **Transients** (from the record of this circuit). `make transients` ran a two-tone test and the
  monocycle through the extracted core at tt and x_slowhbt_fastrc_hot, against the model (section 5).
  At tt the lower-side and upper-side IIP3 are −5.39 and −5.56 dBm, the ringing 24.1 dB and the
  −10 dB width 187.2 ps, against the model's −5.33 dBm, 24.3 dB and 187.7 ps.

## 8. Output match (S22)

The output is not matched to 50 Ω, and no row of the specification asks for it (ouruwb design
review, row R7). The highest S22 from 3.5 to 8.5 GHz, printed by the sparams bench as s22_max_db, is given in
the table below.

| run | label | S22, highest in band (dB) |
|---|---|---|
| `make check` on the tree of c515ec0, tt | extracted | −5.18 |
| the same, six corners | extracted | −4.50 (ff) to −5.89 (ss_cold) |
| `make pins`, 0 to 50 fF more at RFIN, four corners (a copy of the tree of dc9f7b9) | extracted | −4.49 (ff) to −5.87 (ss) |
| `make mismatch`, 200 samples at tt (the same copy) | extracted | −5.04 to −5.36 |
| `make schematic`, tt (the same copy) | schematic | −4.94 |
| `make pins` on 21efc7e, four corners, before the equaliser | extracted | −2.80 (ff) to −3.34 (ss) |

The emitter follower with R_o is a low-impedance source, about 10 Ω, which reflects about 0.7 of a
wave from 50 Ω. The all-pass and L_o keep the magnitude of that reflection and turn its phase, less
their loss taken twice, so |S22| at the pad lies between 0.52 and 0.55 across the whole band at tt.
The source impedance that RFOUT presents therefore swings with frequency. Converted from S22 in the
extracted tt Touchstone file of the sparams bench (`make check` on the tree of c515ec0), it is about
22 + j28 Ω at 3.47 GHz, 167 + j12 Ω at 5.89 GHz and 18 − j16 Ω at 8.32 GHz.

For the user this has the following consequences:

- The gain, the flatness and the group delay are specified into 50 Ω. Into another load they change
  with frequency. Into a high-impedance input the voltage at RFOUT rises by up to 12.8 dB near 6 GHz
  and by about 3.8 dB at 3.5 GHz, so a high-impedance next stage sees neither the flat gain nor the
  flat delay.
- A wave reflected by the next stage is reflected again at RFOUT with up to 0.55 of its amplitude. If
  the interconnect to the next stage is not short against the pulse, each round trip adds a delayed
  echo of the received pulse and a ripple in the gain. With a next stage of −10 dB return loss, the
  echo sits about 15 dB below the pulse, above the ringing of section 6 (about 24 dB below), and can
  read as a false target.
- The next stage should therefore sit close to RFOUT or be well matched, or a resistive pad should be
  added. The system should be simulated with the Touchstone files of section 6 and the input impedance
  of the next stage.
- mu exceeds 1 from 0.1 to 30 GHz at every corner, so the amplifier is unconditionally stable in that
  range with any passive load and source.
- RFOUT sits at VEE's DC level through 1 kΩ, so a next stage with a DC bias must be AC-coupled.

## 9. What is not verified

The following items were not run, or were run only in part, and each limits the figures above.

- **Wiring inductance and resistance.** The extraction holds capacitance only, because signoff's
  resistance extraction can't serve this core (`signoff/pending`, row wire_resistance). The routes to
  the coils, the supply and the ground, with the core's load riser, are estimated by hand from the
  drawn lengths and lumped in `cells/board.sp`. Inside the core, the bench `wired` puts back the
  resistance of the straps and via stacks that the layout script records, for NF and peak S21 only
  (section 4), at the kit's typical values and, for NF, at its high-end values and over 10 mismatch
  samples at ss. Input P1dB, VCE, S11, flatness and the model were not run with it, and nets that the
  record leaves out (E3, Q4's collectors and emitters, OUT, LP, the VCC and VEE buses, the bias) have no
  resistance in any bench. The wired bench checks the current density of every recorded strap and
  stack against the kit's limits (worst 0.788 of the limit, Q2's first emitter strap into C1 on Metal2,
  in a mismatch sample at ss; 0.663 at nominal, Q3's collector plate at ss; `make check` on the tree of
  c515ec0); the other straps were last checked by reading the layout script.
- **Coils.** L1, Le, Lp, the input pad's series coil and the all-pass's four coils (La1, La2, Lm and
  L_o) are lumped inductors with a fixed series resistance (Q = 10 at 6 GHz). No coil is drawn, so
  their self-resonance, their coupling to each other and to the core, and a Q that varies with
  frequency are not modelled. The all-pass's arms lie side by side on the chip, and a coupling between
  them moves its delay, since the section is sized as a T-coil of k = −0.25 built from uncoupled coils;
  no coupling was run.
- **No EM simulation** of the core, the coils or the routes was run. Substrate coupling (one substrate
  tap, no contacts in the HBTs' rings) and thermal coupling in the mirror were not checked.
- **Ground route.** The match depends on the ground route. On the extraction, a scratch sweep at six
  corners and the cold crossing gave flatness 2.65 dB and S11 −8.55 dB at 15 pH, 2.84 dB and −8.28 dB at
  20 pH, and a failure of both rows at 30 pH (ouruwb design review, row K5). That sweep was of an
  earlier circuit and was not run again on the circuit of the margin change. The 15 pH condition of
  section 3 is therefore binding.
- **Noise.** NF comes from a small-signal `.noise` analysis at the operating point. ngspice has no
  periodic noise analysis, so noise under a large signal was not simulated.
- **Start-up.** Start-up was simulated only by the power bench's transient from 0 V at tt. The IREF-off
  state is checked at DC by the row vce_iref_off. The 20 ns rise time rests on a scratch transient.
- **Input P1dB on the schematic.** The specification states input P1dB on the schematic at every
  corner. CI holds it on the extraction at every corner, and on the schematic it was run once outside
  CI (section 4).
- **Group delay.** The stretch row gd_spread is met at every corner with the all-pass (30.1 to 39.0 ps,
  model), with 1.0 ps of margin at ss_cold. The all-pass's share (section 4) comes from `make
  equaliser`, which simulates the two drawn capacitors as the cells hold them with the coils, not
  their extraction. Group delay was not run over mismatch, IREF's tolerance, the crossings or the
  all-pass C's tolerance (the row flatness_allpass runs the sparams bench only).
- **Mismatch.** CI runs 20 samples at tt for peak S21 and 10 samples of the wired bench at ss for NF
  (row nf_wired_mismatch: all 10 within 5.5 dB, 7 within the 5.3 dB budget). The 200-sample record of
  the sparams bench at tt is of this circuit, with all 200 samples judged and met (section 7). No
  mismatch was run for input P1dB, VCE or the strong-signal benches, or at any other corner.
- **IREF tolerance** was run for sparams and p1db at ss, ff and ff_slowrc, and for noise and the wired
  bench at ss, not at the other corners.
- **Crossings** were run once outside CI, on a copy of the tree of dc9f7b9, for five crossings and
  without the wired bench; the other combinations of the specification's ranges were not run.
- **Transients** of the extracted core were run once outside CI, on the same copy, at tt and
  x_slowhbt_fastrc_hot only.
- **Stability above 30 GHz.** mu is judged from 0.1 to 30 GHz in CI. Up to 100 GHz it was checked only
  in scratch sweeps (ouruwb design review, rows DR4 and C1), on earlier circuits.
- **Pads and ESD.** The pad is an estimate from the kit's layer values (section 2); the kit's bondpad
  cell is empty and no pad or ESD cell is drawn. The ESD pair's clamping under an ESD event, and its
  leakage over temperature beyond the kit's cards, were not simulated.
- **Strong echoes.** CI runs a 6 GHz tone and a 6 GHz monocycle train at −10 and 0 dBm; `make strong`
  ran tones at 3.5 and 8.5 GHz, pulses turned over, a 0 dBm train's recovery and a 3.5 GHz blocker once
  on a copy of the tree of dc9f7b9 (the Strong echoes record gives the method). Tones between those
  frequencies, pulses centred elsewhere, trains longer than four pulses or closer than 5 ns, and
  anything above 0 dBm were not run. The 0 dBm figures are not converged in the time step (about
  0.07 V, Strong echoes record, section 2). The
  collector-substrate and base-emitter stresses of the review (row P9) were measured before the
  limiter and not again.
- **Recovery.** recovery_ns is not converged in the time step: finer steps than the bench's 0.625 ps
  read it longer (Design failures, entry 38), so the figures of section 2 may understate it by a few ns
  at the slow corners.
- **The limiter's cost** on the extraction was measured against the same core with the detector left
  out (Design failures, entries 44 and 45); its cause on the drawn core was not isolated.

The extracted, wired and model figures of sections 2, 4, 5 and 8 come from one `make check` on the
tree of c515ec0, whose circuit and layout are those of dc9f7b9. The schematic column of section 4,
the all-pass's share (`make equaliser`), the NF breakdown (`make noise_breakdown`) and the records of
section 7 (`make pins`, `make mismatch`, `make iref`, `make wiring`, `make crossings`, `make
transients`), with `make strong` and `make convergence` for the strong-signal figures of section 2
and `make pulse CORNER=tt` for Figure 5, were run on a copy of the tree of dc9f7b9. Figures 1, 2
and 6 were drawn by `benches/plot.py` from the tt runs of that `make check`, Figure 3 by `make p1db`
on the tree of c515ec0, and Figure 4 by `make layout` on the same tree. The values of C_hf, R_hf, R_d and C in
section 1 are the kit's typical values for the drawn sizes.

The last line of the run of `signoff/core.toml` (DRC, LVS, extraction and the core's peak S21) is
`SIGNOFF PASS`. That of `signoff/ouruwb.toml` is `SIGNOFF OPEN`: 21 of its 23 rows (binding and own)
are met at the six corners, all except vce_overdrive and vce_pulse at 0 dBm; four of its six planted
faults are caught (F3 is caught in `signoff/core.toml`), and the other two stand pending with the two
rows. Both stretch rows, iip3 and gd_spread, are met at every corner; in the sign-off tool's words a
stretch row is printed and gates nothing. `signoff/pending` holds the two 0 dBm rows and the two
faults and the 'tool:' row wire_resistance. `signoff run --release` was not run on this circuit and
layout.

Seven planted faults show that the checks catch typical slips, or would once their row is met. Each is a patch applied to a copy of
the project, in the cell and in the layout script both (or in the layout script alone for a slip of
wiring), with the layout rebuilt:

- `no_e3_bleed` leaves out the IREF-off bleed at Q3's emitter and fails its row vce_iref_off in
  `make check`.
- `cbyp_in_ff` draws C_byp at the kit's smallest MIM (a size typed in fF) and fails its row S11 in
  `make check`.
- `b1_feed_one_cut` lets R_stop's units reach B1 through one cut a level at the end of each contact.
  The core still matches its schematic, and the fault fails the own row nf_wired in `make check`
  (6.00 dB at ss against 5.3 dB).
- `ro_decade_off` draws R_o 5 µm wide where 50 µm was meant (about 40 Ω for 4 Ω). The model's fit takes
  the slip in, and the fault fails its row model_peak_s21 in `make check`.
- `no_limiter` leaves the limiter's two detectors and C_k out of the cell and the drawing, and
  `qf_on_b1` puts the fast detector's collector on B1 instead of C1. Both are aimed at the locked row
  vce_pulse, which fails at 0 dBm without them too, so the sign-off can credit neither, and both stand
  in `signoff/pending`. In `make check` on the tree of c515ec0 no_limiter raises the 0 dBm pulse
  peaks by 0.04–0.13 V and qf_on_b1 by 0.08–0.27 V at every corner, while at −10 dBm both stay under
  1.5 V (1.424 and 1.420 V at worst, ff_slowrc).
- `f3_dropped_via` drops the via stack that joins C_byp's plate to the cascode-base net and fails LVS in
  `signoff/core.toml`.
