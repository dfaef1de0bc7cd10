# Design review: detail

This record holds, for each finding of the design review ("ouruwb design review"), its failing case,
its fix and the runs that cover it, with their figures, as the review recorded them. The review's
table gives each finding one short row, which names its section and id here. The sections are
numbered as the review's, each finding is under its id, and each section ends with what that
review checked and what it did not, where it recorded them.

Figures of `sparams`, `noise`, `p1db`, `power`, `iref_off` and `wired` are **extracted**: they
simulate the drawn core's Magic extraction with the coils and routes of `cells/board.sp`, from
`signoff run signoff/ouruwb.toml` (`make check`) or, for figures that no row reads, from
`signoff sim signoff/ouruwb.toml BENCH --corner tt,ss,ss_cold,ff,ff_slowrc,x_slowhbt_fastrc_hot`. The
block decks `review_zb1`, `review_load` and `review_bias` instantiate the cells, so their figures
are **schematic**. A figure from an earlier stage is labelled with it.

## 1. Review of the plan

The first eight findings were found by hand analysis from the kit's model cards.

### DR1

- Severity: high.
- Failing case: The T is not terminated by 2π·fT·Le: Q1's Cbc, Miller-multiplied, shunts B1, so S11
  reached −5 to −7 dB with the plan's first values.
- Fix: The T is fitted against the simulated impedance at B1, with Le and the load. Q2's base is now
  bypassed partly to E1 (C1–C8), which lowers the Miller shunt.
- Covered by: `review_zb1` (schematic): Re Z(B1) 25.1–42.6 Ω from 3.5 to 8.5 GHz over six corners
  against 2π·fT·Le of 60.7–88.8 Ω. `sparams` s11_max_db −8.86 dB worst (ff), extracted,
  `make check`.

### DR2

- Severity: high.
- Failing case: A high-Q load resonance above the band spoils flatness (7.8 dB with mid values).
- Fix: R_d damps the load, R_L is small against jωLp in band.
- Covered by: `review_load` (schematic): f0 10.0–12.5 GHz, tank Q 0.67–0.79. `sparams` flat_db
  2.25–2.79 dB (worst ss).

### DR3

- Severity: medium.
- Failing case: A band edge on 3.5 GHz fails S11 at ff and rejection at ss.
- Fix: The edge is placed below the band and the skirt is kept at 1.8 GHz.
- Covered by: `sparams` s11_max_db ≤ −8.90 dB and rej_1g8_db ≥ 12.05 dB (ss) at every corner.

### DR4

- Severity: high.
- Failing case: mu ≤ 1 at ff near 10–12 GHz, and mu ≈ 1/|S22| at 0.1 GHz.
- Fix: Damped load, bounded Q3 current, one Nx=10 for Q3, R_o, and a 1 kΩ bleed at RFOUT.
- Covered by: `sparams` mu_min ≥ 1.102 at every corner, at 0.1 GHz. Up to 100 GHz (scratch sweep of
  the extraction, five corners): mu ≥ 1.102, with the base stopper R_stop (K-rows, failure notes).

### DR5

- Severity: medium.
- Failing case: A follower biased by an rsil emitter resistor runs 3.0–9.6 mA over the corners.
- Fix: Q3's current comes from the mirrored sink Q4.
- Covered by: `power` at five corners: ivcc_core_ma 6.41–9.54 mA over six corners (Q3 with R_d and
  the divider; the extraction renames Q3, so its own current can't be probed). `review_bias`
  (schematic): ratio1 9.56–10.06, ratio4 14.63–15.36.

### DR6

- Severity: medium.
- Failing case: Gain and S11 follow Q1's current steeply, and a 1–2 instance reference mismatches by
  8–10 %.
- Fix: IREF is ±5 % by condition, Qref is four separate instances, and both sweeps are recorded.
- Covered by: `make iref` on a copy of 8ffb77a (IREF record, extracted): 0 of 42 judged cells
  missed; worst S11 −9.45 dB (ff ×0.95), flatness 2.79 dB (ss ×1.05), IP1dB −22.37 dBm (ff_slowrc
  ×0.95). `peak_s21_mismatch` row, 20 samples: 11.23 dB worst (`make check` of 8ffb77a). **Not
  covered on this circuit:** `make mismatch` stops in 5 of 200 samples at the bench's bias check
  (ic1_ratio 9.11–11.45, sigma 0.41), so its record is of the rewired core before the pads and the
  limiter (200 of 200 met, ic1_ratio 9.43–10.74); `signoff/pending` row mismatch_record, failure
  notes, entry 52. Since the margin change (Qref as sixteen units, U3) it is covered on the circuit
  of dc9f7b9: `make iref` 0 of 42 judged cells missed, `make mismatch` 200 of 200 samples judged and
  meeting every limit (ic1_ratio 9.30–10.70), `peak_s21_mismatch` 11.63 dB at worst (`make check` of
  c515ec0), all extracted; the pending row is gone.

### DR7

- Severity: medium.
- Failing case: Le's series R drops Q1's current by 16 %.
- Fix: R_E = 10 × (Le's R + the E1 route's R) in Qref's emitter, and R_Bc returns the base currents.
- Covered by: `sparams` ic1_ratio 9.9 (x_slowhbt_fastrc_hot) to 10.35 (ff_slowrc) in `make pins` of
  8ffb77a, 10.19 at tt. R_E follows the E1 route with the core's own emitter rail and Le at 0.19 nH
  (11.65 Ω).

### DR8

- Severity: medium.
- Failing case: A model built from an HPF-only deck misses Cbc's coupling by 0.5–2 dB.
- Fix: The input is fitted as one two-port from one deck. The cut is at OUT, not at C1, because Q2's
  base is bypassed to E1, so the input reaches OUT through both of Q2's terminals; a first cut at C1
  erred by 2 dB at 8.5 GHz (design failure 27).
- Covered by: `model` peak_err_db 0.011 (ff_slowrc) to 0.028 dB (x_slowhbt_fastrc_hot), extracted
  block decks against the extracted amplifier.

## 2. Second review of the plan

### S1

- Severity: high.
- Failing case: With VCC up and IREF off, Q4 saw 1.68 V and Q1 1.43 V at 1.98 V, 85 °C.
- Fix: Bleeds at Q3's emitter (20 kΩ) and at Q2's emitter (92 kΩ).
- Covered by: Own row `vce_iref_off` (bench `iref_off`): 1.347 V worst (ff_slowrc, 85 °C). Fault
  `no_e3_bleed`, planted in the cell and the layout script, fails it (1.666 V at ff, 85 °C).

### S2

- Severity: high.
- Failing case: Most extracted rows would never see the wiring of the assembled core.
- Fix: The drawn unit is the whole core, and every row runs on its extraction.
- Covered by: `signoff/ouruwb.toml` lists `lna_core` with its layout key, so every locked row runs
  on the extraction at five corners (`make check`), the wiring between the blocks included.

## 3. Review of the first cut

### R1

- Severity: high.
- Failing case: No wire loads in any schematic. 60 fF at B1 takes S11 at ff from −9.68 to −8.04 dB.
- Fix: Every block carries its planned route capacitance and MIM bottom plates (15 aF/µm²). C1, L1,
  Cext, Le, Lp and the load were refitted to S11 ≤ −9 dB, flatness ≤ 2.5 dB and IP1dB ≥ −23 dBm at
  five corners.
- Covered by: Schematic with wire loads: S11 −6.33 dB (ff) with first-cut values, −9.31 dB after the
  refit. Extracted: s11_max_db −8.90 dB (ff), flat_db 2.79 dB (ss), ip1db −22.58 dBm (ff_slowrc).
  The drawn B1 carries 96 fF of wiring (45 fF to VEE, 27 fF to E1) against the 19 fF estimated, over
  the plan's 20 fF budget; the rows hold because R_stop moved S11 by 0.5 to 1 dB. E1's on-core rail
  adds about 50 pH, over the 0.03 nH budget, so Le is 50 pH smaller.

### R2

- Severity: high.
- Failing case: Cext's bottom plate on B1 (54 fF), and a Cext seven times Q1's input capacitance.
- Fix: Cext is written top plate first, so its plate sits on N1. It is now 3.37 pF (34 fF of plate).
  C1's plate faces RFIN, since on N1 it would resonate with L1 near 15 GHz.
- Covered by: `cells/hpf.sp` and the drawn core: N1 carries 44.5 fF extracted, RFIN 13.7 fF.
  `sparams` s11_max_db as above.

### R3

- Severity: medium.
- Failing case: The ground port was GND (node 0 in every subcircuit), and no bench saw supply or
  ground routes.
- Fix: Ground ports are VEE. `cells/board.sp` lumps the coil, VCC and ground routes. A damped
  25.5 pF decoupling (5.3 Ω) sits from VCC to VEE.
- Covered by: `sparams` with routes, as above; the routes in `cells/board.sp` were re-estimated from
  the drawn core. Route variants on the schematic with wire loads (before the layout): ground at 0
  and 30 pH, E1 route at 15 and 45 pH, VCC route at 120 pH gave S11 −8.54 dB (ground 30 pH) and
  flatness 2.86 dB at worst, and mu ≥ 1.103 up to 100 GHz. On the extraction: K-rows.

### R4

- Severity: medium.
- Failing case: Fast HBTs with slow passives were worst and no corner had them.
- Fix: Locked as corner ff_slowrc.
- Covered by: Every row at ff_slowrc, extracted (`make check`): S11 −9.03 dB, flatness 2.55 dB,
  ip1db −22.07 dBm (the worst of all corners for IP1dB).

### R5

- Severity: high.
- Failing case: A circuit fault patched into cells/ will not reach an extraction, and F1 could not
  fail mu.
- Fix: F1 first named flatness and now names S11, which it fails at every corner. Each circuit fault
  patches the cell and `layout/lna_core.py` both, with `build = "make layout"`.
- Covered by: Fault `cbyp_in_ff` (C_byp drawn at the kit's smallest MIM, about 2 fF) fails s11 on
  the extraction (−7.16 dB at x_slowhbt_fastrc_hot, 6 of 6 corners outside, `make check`). Fault
  `no_e3_bleed` fails vce_iref_off (1.666 V at ff). F2, `ro_decade_off`, fails model_peak_s21
  (7.54 dB at x_slowhbt_fastrc_hot).

### R6

- Severity: medium.
- Failing case: IP1dB is set by Q3's class-A current, which is 3.9 mA at −40 °C: −22.87 dBm at ff.
- Fix: The sink is 24 instances, so Q3 runs at 15 × IREF (7.5 mA at 27 °C).
- Covered by: `p1db` ip1db_dbm −22.58 dBm worst (ff_slowrc), −18.0 dBm at ss. `power` 24.1 mW at tt.

### R7

- Severity: low.
- Failing case: S22 is about −3.5 dB in band, and no row asks for it.
- Fix: Stated in the datasheet.
- Covered by: `sparams` s22_max_db −2.83 (ff) to −3.42 dB (ss_cold), stated in the datasheet's
  section on S22.

### R8

- Severity: low.
- Failing case: No review table with severities, project files citing documents by file name, and
  long file headers.
- Fix: The design review's table, and the style of the specification's style paragraph on every
  file.
- Covered by: Reading.

## 4. Review of the cascode-base change

After wire loads, no refit of the planned circuit reached S11 ≤ −8 dB. The best was −8.15 dB, and
that needed an ideal quiet return for C_byp (the failure notes give the attempts). Q2's base was
then bypassed partly to Q1's emitter, with a damped bypass to VEE. The change was reviewed on a copy
of the cells before their final values. Findings C1–C6 were shown by scratch runs on that copy, and
C8 partly by reasoning. The fix gives what the final values do.

### C1

- Severity: high.
- Failing case: With C_byp 5.4 pF on E1, mu fell below 1 from 25 to 66 GHz (−0.55 at 29.5 GHz,
  ff_slowrc), and a 0.12 nH source oscillated at 32 GHz.
- Fix: Refit with mu held to 100 GHz at nominal and stressed routes. C_byp 0.47 pF, C_hf 0.32 pF
  with R_hf 30 Ω, a 2.9 Ω stopper R_b2 in Q2's base.
- Covered by: `sparams` mu_min ≥ 1.102 (extracted). Up to 100 GHz: mu ≥ 1.103 on the schematic with
  wire loads; on the extraction it fell to 0.83–0.91 near 31 GHz until R_stop (K-rows).

### C2

- Severity: high.
- Failing case: A larger C_byp was the destabilising direction, and the plan asked for C_byp ≥ 5 pF.
- Fix: C_byp is sized from stability.
- Covered by: C_byp at ±20 % (scratch sweep, five corners): S11 −8.98 dB worst, mu ≥ 1.103 to
  100 GHz.

### C3

- Severity: medium.
- Failing case: Stability and match rode on the ground-route estimate (mu −1.23 to +0.27 at
  ff_slowrc from 0 to 40 pH).
- Fix: The refit held mu ≥ 1.02 to 100 GHz with the ground route at 3× its estimate.
- Covered by: Route variants under R3. The drawn core must hold the ground connection near 10 pH.

### C4

- Severity: medium.
- Failing case: The E1 route (30 ± 15 pH) could use all of the S11 margin.
- Fix: Held within the stressed refit.
- Covered by: E1 route at 15 and 45 pH: S11 −8.92 and −9.10 dB worst.

### C5

- Severity: medium.
- Failing case: NF 4.63 dB at ss against the plan's 4 dB budget. Q2's noise reaches E1 through
  C_byp.
- Fix: NF held to 4.5 dB at ss in the refit. The plan's 4 dB is not met, and the 5.5 dB limit is.
- Covered by: `noise` nf_max_db 4.99 dB extracted (ss, 8.5 GHz, with R_stop's 3 Ω), 2.60–3.69 dB
  elsewhere. Schematic with wire loads, before R_stop: 4.50 dB.

### C6

- Severity: low.
- Failing case: A 1 ns VCC ramp put 1.98 V across Q2 at ff, because B2 lags VCC.
- Fix: VCC rise time of 20 ns or more is a condition of use.
- Covered by: Scratch transient of the committed cells, largest VCE of Q2: 1.90–1.93 V at 1 ns,
  1.42 V at 5 ns, 1.13 V at 20 ns (ff, ff_slowrc).

### C7

- Severity: low.
- Failing case: The sweep ended at 29.51 GHz, so mu was not judged at 30 GHz.
- Fix: The deck sweeps to 31 GHz, and the post interpolates the 30 GHz end.
- Covered by: tests/test_rfpost.py, test_span_end_interpolated_and_nothing_past_it.

### C8

- Severity: low.
- Failing case: Power margin 8 % at tt, against the plan's 26 %.
- Fix: None. The margin was spent on input P1dB (R6).
- Covered by: `power` 23.9 mW at tt, extracted (`make check`), and 23.9 mW on the schematic
  (`make schematic`). Earlier, on the schematic with wire loads, 25.1 mW with IREF +5 %
  (`signoff sim signoff/ouruwb.toml power --corner tt --at iref_scale=1.05`).

## 5. Review of the drawn core

The drawn core, its extraction and the base stopper R_stop were reviewed on a copy of the project,
with scratch runs of every bench on the extraction and with the wiring and via resistance that the
extraction leaves out put back by hand (9 Ω a cut and 88 mΩ/sq for Via1–Via4 and Metal2–Metal5,
from the kit's typical interconnect file). The fix gives what the committed core does.

### K1

- Severity: high.
- Failing case: R_E and Q4's 24 emitter resistors were joined by one cut at each end, about 36 Ω
  each way: Q1 at 14.1 × IREF and 29.4 mW at tt once put back.
- Fix: Cuts along the whole of both contacts of every resistor that carries current (R_E, Q4's
  resistors, R_stop, R_b2, R_L, R_o, R_sup), and R_E re-derived with ER's own wiring.
- Covered by: `make extract` (DRC, LVS). `sparams` ic1_ratio 9.59 (x_slowhbt_fastrc_hot) to 10.1
  (extracted). The failure notes, entry 25.

### K2

- Severity: high.
- Failing case: The C1 rail from Q1's collectors to Q2's emitters was one 0.6 µm Metal2 line of
  27 Ω: NF at ss 6.06 dB once put back.
- Fix: A 3 µm Metal2 rail with Metal3 along Q1's rows (about 0.3 Ω end to end); Q2's emitter bars
  run straight into it.
- Covered by: `noise` nf_max_db 5.12 dB (ss, extracted), with the rail's remaining resistance left
  out.

### K3

- Severity: high.
- Failing case: Q3's 9 mA collector went through one Via1 and a 0.44 µm strip; the E3 rail, Q2's
  collectors and R_E's cuts were 1.5 to 22 times over the kit's current limits.
- Fix: Q3's emitter leaves through 108 Via2 cuts to Metal4 and a 5 µm E3 rail, its collector through
  a row of cuts along its strip to a Metal3 plate; Q2's collectors through six cuts each to Metal3
  plates and a 2.6 µm strap; R_L is 8 µm wide, for 16 cuts.
- Covered by: Reading of `layout/lna_core.py` against the limits (2 mA/µm on Metal2–Metal5, 0.4 mA a
  cut). No check in CI counts cuts.

### K4

- Severity: medium.
- Failing case: R_stop and R_b2 were several times their values through single cuts: 10.8 Ω for
  R_stop (NF at ss 5.76 dB), over 12 Ω for R_b2 (flatness 3.12 dB at ss).
- Fix: Cuts along the whole contacts (K1). R_stop is now 3.5 Ω (the failure notes, entry 24).
- Covered by: `make extract`; `noise` and `sparams` as above.

### K5

- Severity: medium.
- Failing case: The ground route has little margin on the extraction: 15 pH gave flatness 3.02 dB at
  ss, and 30 pH failed flatness and S11 at most corners.
- Fix: VEE's pin label now sits beside E1, where Le returns, and the README's pin table states the
  condition. Ground route on the final core (scratch sweep, extraction, six corners and the cold
  crossing): 15 pH flatness 2.65 dB, S11 −8.55 dB; 20 pH 2.84 dB, −8.28 dB; 30 pH 3.17 dB, −7.86 dB
  (fails). Without a route: 2.53 dB, −9.52 dB.
- Covered by: The VEE row of the README's pin table: joined within 15 pH.

### K6

- Severity: low.
- Failing case: The E1 rail's estimate assumed Metal3 and Metal4 where only Metal4 was drawn
  (0.70 Ω, not 0.35 Ω), and the power bench printed ivcc_core_ma negative.
- Fix: E1 is now Metal4 and Metal5 (0.35 Ω, so the route's 0.41 Ω holds). The current's sign is
  mended.
- Covered by: `cells/board.sp`; `power` ivcc_core_ma 8.3 mA at tt.

### Checked and not checked

Checked and holding in the same review: DRC and LVS on a rebuild; every bench's row on the extraction
at five corners; mu ≥ 1.103 from 0.1 to 100 GHz with the E1 route at ±50 % and the VCC route at 2×;
NF at ss 4.92–5.07 dB with IREF at ±5 % and 4.85–5.14 dB over 10 mismatch samples (all before the
fixes above); Qref's common centroid (rows 3, 8, 13 and 18 against Q1's sixteen, both averaging row
10.5); the LP riser's 0.51 Ω. Not checked: substrate coupling (one ptap1, and the HBTs' rings
have no contacts), thermal coupling in the mirror, and p1db with the resistances put back.

## 6. Review of the drawn core's wiring

The drawn core was read again against the kit's sheet and cut values, with the resistance that the
capacitance-only extraction leaves out put back by hand on a copy (W1, W2), and against what a chip
adds at the pins (W3, W4) and the kit's current limits (W5). The fix gives what the
committed core does. Figures marked wired come from the bench `wired`, which puts the drawn
wiring's resistance, at the kit's typical sheet and cut values, back into the extraction.

### W1

- Severity: high.
- Failing case: NF held only because the extraction leaves out wire resistance. The B1 feed from
  R_stop (a 0.6 µm Metal3 bar onto 4 Via2 cuts, about 4.7 Ω), the 0.6 µm Metal2 B1 rail (22 Ω end to
  end, fed off-centre) and one Via1 cut with a 0.24 µm strip a base (13–15 Ω a device) gave NF
  6.16 dB at ss once put back.
- Fix: R_stop combed, with two rows of cuts along both contacts of every unit. B1 on Metal4 and
  Metal5, 2 µm wide, fed near its middle by a Metal4 and Metal5 strap. Base links with eight cuts a
  level. C1 on Metal2 to Metal5, Q1's collector strips doubled, Q2's base strips strapped on Metal2
  with 76 cuts each, E1 on TopMetal1 too, and R_b2 on a bar. R_hf lowered from 30 to 22.6 Ω, which
  is quieter in band and keeps mu above the band (1.122 at ff near 29 GHz, to 100 GHz). Effective
  series resistance of each net at typical values, wired, ss: Q1's bases 0.75 Ω and R_stop's B1 side
  0.19 Ω, R_stop's Cext side 0.42 Ω, Q1's emitters 0.17 Ω, C_byp's E1 side 0.32 Ω, Q1's collectors
  0.60 Ω, Q2's emitters 0.22 Ω, Q2's bases 0.57 Ω, R_b2's B2 side 0.32 Ω and Q3's collector 1.38 Ω.
  Against the plan's budget of 0.15 dB of NF and 0.2 dB of peak S21 at ss, the wiring costs 0.26 dB
  and 0.25 dB, which is not met. The failure notes, entries 31, 33, 34 and 36, give the attempts.
- Covered by: Rows nf_wired and peak_s21_wired (`make check`, wired): NF 5.30 dB at ss and 5.25 dB
  at x_slowhbt_fastrc_hot, against 5.04 and 5.00 dB on the capacitance-only extraction. Peak S21
  11.12 dB at x_slowhbt_fastrc_hot. `make wiring` (records "IREF sweep: wired, noise" and "Mismatch
  sweep: wired at ss"): 5.23–5.38 dB with IREF at ±5 % and 5.17–5.45 dB over 10 mismatch samples,
  all at ss. Fault b1_feed_one_cut (R_stop reaching B1 through one cut a level) fails nf_wired at
  5.96 dB. `tests/test_wired.py` checks the arithmetic on known networks.

### W2

- Severity: medium.
- Failing case: `parasitics = "rc"` is not usable on this core. It joins every npn13G2 terminal at
  its net's label while resistors and MIMs sit on split pieces, VEE's pieces are joined by up to
  1.5e13 Ω, and via stacks read several ohms where their cut counts give tenths. On the rewired core
  it read peak S21 9.04 dB at tt and 7.60 dB at ss, and NF 7.15 dB at ss.
- Fix: The locked rows keep the capacitance-only extraction. The own bench `wired` stands in. It
  reads the wiring that `layout/lna_core.py` records as it draws (each strap's layer, length and
  width, each stack's cuts), takes the sheet and cut values from the kit's Magic tech file, and
  rewires the named terminals of the extraction through resistors.
- Covered by: The pending row wire_resistance, whose reason starts with 'tool:'. The rows nf_wired
  and peak_s21_wired at every corner.

### W3

- Severity: high.
- Failing case: A pad or ESD load at RFIN breaks S11. With 50 fF, S11 reads −7.67 dB at ff, and the
  kit's 2 kV diode pair gives −7.70 dB.
- Fix: A 31 fF pad (the kit's 80 µm TopMetal2 octagon, 25.4 fF from its Magic values, and its lead)
  with the kit's 2 kV ESD pair at RFIN and RFOUT in `lna_board`, so in every bench; a 0.3 nH series
  coil (Q = 10) between the RFIN pad and the core takes the shunt capacitance into the input
  network. The T itself was kept: with the coil S11 holds with margin.
- Covered by: Every sparams and noise row, with the pads, in `make check` (of 21efc7e, extracted):
  S11 −9.49 dB at worst (x_slowhbt_fastrc_hot), −9.81 dB at ff. `make pins` (record "Pad
  tolerance"): S11 with 25 and 50 fF more at RFIN at ff, ff_slowrc, ss and x_slowhbt_fastrc_hot. The
  model's input block takes the pad and coil (model_match).

### W4

- Severity: high.
- Failing case: A strong echo puts more than 1.5 V across Q2. A 6 GHz tone of 0 dBm gives
  2.03–2.10 V at ff, ff_slowrc, tt and ss_cold.
- Fix: A limiter (`cells/limiter.sp`, drawn above column A): a detector Q_d senses OUT's positive
  peaks through C_k and pulls B1 down against R_iso, so Q1's pulses shrink. B2 at 8/9 of VCC. R_iso
  cut to 750 Ω so that B1 refills within the recovery limit. Absolute maximum input 0 dBm over
  3.5–8.5 GHz in the datasheet.
- Covered by: Locked row vce_overdrive (bench `overdrive`, −10 and 0 dBm at 6 GHz, every corner) in
  `make check` of 21efc7e: 1.296 V at worst (ff_slowrc, 0 dBm), from 2.156 V before the limiter
  (helper's scratch run of the same bench). Own row recovery_ns (bench `recovery`): 17.15 ns at
  worst (ff_slowrc), 15.50 ns at ss_cold. The fault no_limiter (Q_d and C_k left out of the cell and
  the drawing) fails vce_overdrive.

### W5

- Severity: medium.
- Failing case: Q3's collector left on one 3.98 µm Metal3 strap: 9.19 mA at ss with IREF +5 %,
  2.31 mA/µm against the kit's 2 mA/µm.
- Fix: A 6.48 µm Metal3 plate, with Metal4 and a Via3 array over it past R_o. Under mismatch one Q1
  collector strip (Metal1, 0.44 µm) carried 0.47 mA, so the strip was doubled above itself.
- Covered by: The wired bench checks every recorded strap and stack against the kit's limits
  (process specification, section "Maximum Current Densities") and prints the worst. Worst at ss
  with IREF +5 %: 0.71 of the limit, Q3's collector plate at 9.19 mA on 6.48 µm of Metal3; worst
  over 10 mismatch samples at ss: 0.70. Straps the wiring does not record (E3, Q4's collectors and
  emitters, OUT, the VCC and VEE buses) were last read by hand (K3).

### Checked and not checked

Checked and holding in the same work: DRC and LVS of the rewired core (`make extract`); every
locked row on the capacitance-only extraction at six corners (`make check`), with S11 at ff
−8.66 dB against −8.86 dB before, because B1's wider rail and R_stop's comb add about 8 fF at B1.
Not checked: p1db and the IREF-off case with the wiring's resistance, and the wiring of nets that
the record leaves out.

## 7. Review of the plan for pads, ESD and strong echoes

The plan for the next change was given, with the specification, to one reviewer who had no part in
it: the kit's 2 kV ESD pair and an estimated 30 fF pad at RFIN and RFOUT in every bench, the T
refitted (a series coil at RFIN being one option), a bench `overdrive` for the locked row
vce_overdrive with a clamp on OUT or a lower DC VCE for Q2, an absolute maximum input, and a
recovery time after a 5 ns, 0 dBm burst. The reviewer's figures come from scratch runs on a copy of
the rewired core at eeb1d51 (extracted unless marked schematic) or from hand estimates, as marked.
The fixes were then built (limiter, pads and ESD in every bench, the RFIN coil); "covered by"
gives the run of each.

### P1

- Severity: high.
- Failing case: A junction clamp from OUT to VCC can't hold Q2. At ff, 0 dBm, OUT peaks at VCC +
  0.91 V and Q2 reads 2.01 V, and OUT may rise only 0.43 V above its DC level, while it already
  swings +0.20 V at P1dB (ff) and +0.22 V (ss). Two diode-connected npn13G2 from OUT to VCC moved Q2
  only from 2.13 to 2.03 V (schematic). The clamp must sink about 13 mA (hand estimate).
- Fix the plan must take: A clamp with a named reference and a knee between +0.20 and +0.43 V above
  OUT's DC over supply and temperature, its peak current, and its share of the 1.9 mW power margin.
- Covered by: Not built as a clamp: a clamp diode to a node 0.55 V below VCC still left Q2 at 1.93 V
  (failure notes, entry 40). The limiter shrinks Q1's pulses instead; it adds I_o's 10 µA from IREF
  and no supply current. Covered by vce_overdrive in `make check` of 21efc7e: 1.296 V at worst
  (ff_slowrc, 0 dBm), from 2.156 V before the limiter (helper's scratch run of the same bench).

### P2

- Severity: high.
- Failing case: A lower DC VCE for Q2 only moves the stress to Q1, since OUT's peak to E1 spans
  about 2.9 V: B2 at 14/15 VCC gives Q2 1.83 V and Q1 1.37 V, B2 near VCC gives 1.64 V and 1.78 V
  (schematic, ff, 0 dBm).
- Fix the plan must take: Bound OUT's peak instead of sharing it between Q1 and Q2.
- Covered by: The limiter bounds OUT's peak (2.24 V at worst, overdrive bench); Q1 reads 1.242 V at
  most. `make check` of 21efc7e, vce_overdrive prints each device's maximum.

### P3

- Severity: high.
- Failing case: The follower's sink Q4 breaks the limit too: 1.564 V (ff) and 1.597 V (ff_slowrc) at
  −10 dBm, 1.61 V (tt) and 1.76 V (ff, ff_slowrc) at 0 dBm. Cout charges on the positive peaks, E3's
  mean rises from 1.03 to 1.57 V and Q3 saturates.
- Fix the plan must take: A bound for E3 (about 1.52 V at 1.98 V, so OUT at most about 2.4 V); the
  bench prints Q4.
- Covered by: Q4 reads 1.296 V at most, E3 1.299 V at most (`make check` of 21efc7e, overdrive
  bench).

### P4

- Severity: high.
- Failing case: 6 GHz is not the worst tone. At 0 dBm, 3.5 GHz gives Q2 2.228 V (ff) and 2.263 V
  (ss_cold), and Q4 1.783 V (ff); at −10 dBm, 3.5 GHz gives Q2 1.687 V (ff).
- Fix the plan must take: The absolute maximum input stated over 3.5–8.5 GHz; the overdrive bench
  also run at 3.5 and 8.5 GHz, and the clamp sized at 3.5 GHz.
- Covered by: The overdrive bench at 0 dBm, 3.5 and 8.5 GHz, every corner (`build/overdrive_band`,
  by
  `signoff sim signoff/ouruwb.toml overdrive --samples 0 -j 2 --at pav_dbm=0 --at fsig=3.5e9,8.5e9`
  on 21efc7e, extracted): 1.424 V at worst (Q2, ff, 3.5 GHz), 1.30 V at 8.5 GHz. The datasheet
  states 0 dBm over 3.5–8.5 GHz as the absolute maximum input.

### P5

- Severity: medium.
- Failing case: The 0 dBm transients stop with "Timestep too small" inside an npn13G2 at
  x_slowhbt_fastrc_hot (overdrive, 44 ns) and at ss (recovery, 7.5 ns), with and without gear.
- Fix the plan must take: Both levels must run at all six corners before the clamp is sized (ramped
  source with real edges, solver options), and the settings go into the tool notes.
- Covered by: Both benches run at every corner in `make check` of 21efc7e: overdrive trapezoidal at
  1/128 of the period, recovery gear with reltol=1e-4 at 0.625 ps (failure notes, entries 37–39).
  The settings are in the decks' headers; the shared tool notes are not the project's to edit, so
  they are not there.

### P6

- Severity: medium.
- Failing case: The clamp's capacitance at OUT is worth about 30 fF: +50 fF at OUT raises flatness
  by 0.46 dB (ss) and 0.79 dB (x_slowhbt_fastrc_hot) with pad and coil (schematic), and the
  extracted flatness with pad, coil and 25 fF more is already 2.53 dB at x_slowhbt_fastrc_hot.
- Fix the plan must take: A capacitance budget for the clamp and its flatness cost at each corner.
- Covered by: The limiter puts C_k (120 fF) in series with K at OUT, 39 fF of OUT's extracted wiring
  capacitance against 34 fF before. Drawn, it cost 0.74–0.91 dB of gain at 8.5 GHz and flatness
  reached 3.17 dB (failure notes, entry 44); Lp went from 2.3 to 2.0 nH. Flatness in `make check` of
  21efc7e: 2.52 dB at worst (ff_slowrc).

### P7

- Severity: medium.
- Failing case: Without a series coil at RFIN, pad and ESD fail S11 at every corner (−6.91 dB at ff
  to −7.67 dB at ss) and raise NF at ss from 5.04 to 5.18 dB, leaving the wired NF about 0.06 dB
  (hand estimate). With 0.3 nH (Q = 10) and 25 fF more, S11 is −8.83 to −10.26 dB and NF at ss
  5.12 dB.
- Fix the plan must take: The series coil (about 0.25–0.3 nH with its route) is part of the plan,
  and the wired rows are run with the pad in place.
- Covered by: Built at 0.3 nH. `make check` of 21efc7e runs every bench, the wired one included,
  with the pads: S11 −9.49 dB at worst (x_slowhbt_fastrc_hot), −9.81 dB at ff, nf_wired 5.40 dB at
  worst (x_slowhbt_fastrc_hot), 5.39 dB at ss. `make pins` (record "Pad tolerance").

### P8

- Severity: low.
- Failing case: The overdrive figure must wait for the tone to settle: at ff, 0 dBm, Q4 reads 1.71 V
  in the first 10 ns of the tone and 1.76 V after 40 ns, as E3 shifts over 20–30 ns.
- Fix the plan must take: At least 40 ns of tone, read over its last part.
- Covered by: The overdrive bench reads 41–46 ns into the tone; the helper's 100 ns run at ss_cold
  read the same maxima within 3 mV (before the limiter). E3's drift over the read window is printed
  (e3_drift_mv, at most 0.1 mV in magnitude in that run).

### P9

- Severity: low.
- Failing case: At 0 dBm, ss_cold, C1 falls to −0.117 V and OUT to −0.021 V, so collector-substrate
  junctions conduct; Q3's base-emitter is reversed by 1.22 V at ff (within the kit's 1.6 V).
- Fix the plan must take: These stresses listed with the absolute maximum in the datasheet.
- Covered by: Listed in the datasheet's absolute maximum ratings as the review measured them before
  the limiter. Not run again with the limiter.

### Checked and not checked

Checked and holding in the same review: the kit's bondpad is an 80 µm TopMetal2 octagon, 25.4 fF from
the kit's Magic values, so 30 fF is conservative; the ESD pair adds about 52 fF (33 fF and 19–20 fF);
neither ESD diode conducts at 0 dBm; mu stays 1.10–1.12 with pad and coil; gain recovers within 1 dB
no later than 5 ns after the burst at tt, ff, ff_slowrc, ss_cold and x_slowhbt_fastrc_hot; with B2 near
VCC, vce_iref_off is 1.425 V (schematic). Not checked: a clamp design and its effect on P1dB and IIP3,
the wired bench with the pad, mismatch, recovery at ss, supply ramps and the ESD rating.

## 8. Review of the plan for the group-delay equaliser

The plan for the equaliser was given, with the specification, to one reviewer who had no part in
it: a constant-resistance second-order bridged-T all-pass in 50 Ω between the follower's output and
the RFOUT pad, its coils off the core at Q = 10 and its two capacitors drawn in the core, in two
sizings (A1 with k = 0, C 0.6 pF; A2 with k = −0.2, C 0.5 pF), with budgets for every binding row.
The reviewer built both in a copy of the board with kit MIMs and ran the sparams, noise, wired and
model benches on the extracted core at the six corners (at 21efc7e). The fixes were then taken into
the attempts of the failure notes (entries 46–51); "covered by" gives the run of each.

### G1

- Severity: high.
- Failing case: Flatness fails. The section ends on the RFOUT pad and its ESD pair (about 84 fF),
  which reflect about 0.11 at 8.5 GHz, and its phase turns that against the follower's own
  reflection (S22 about −3.5 dB). A2 takes flatness from 2.08 to 3.19 dB at ss and from 2.19 to
  3.31 dB at x_slowhbt_fastrc_hot, A1 to 3.11 dB at x_slowhbt_fastrc_hot; the plan's cascade
  predicted 2.32 and 2.45 dB.
- Fix the plan must take: A series coil of R²·C_pad ≈ 0.21 nH between the section and the pad; every
  row predicted from runs with the section in place, not from a cascade.
- Covered by: L_o 0.21 nH with its route (`cells/board.sp`, equaliser_coils). Every attempt was run
  in place (failure notes, entries 46–49). `make check` of 8ffb77a: flatness 2.73 dB at worst (ss).

### G2

- Severity: medium.
- Failing case: Routes to the capacitors cost flatness. With 50 µm routes to C_b and C and C
  returned through the core's ground, A2 reads 3.16 (tt), 3.59 (ss), 3.36 (ss_cold) and 3.61 dB
  (x_slowhbt_fastrc_hot); S11 at ff moves from −9.81 to −9.55 dB.
- Fix the plan must take: Take each route's inductance out of the shunt coil, recompute C_b, and
  return the shunt leg to the board's ground rather than the core's.
- Covered by: C returns on its own pin EQG to the ground plane; the shunt coil is 0.23 nH less its
  two routes; C_b is 10 % under the formula (failure notes, entry 50). `make check` of 8ffb77a:
  flatness 2.73 dB at worst (ss), S11 −9.02 dB at worst (x_slowhbt_fastrc_hot), −9.49 dB at ff.

### G3

- Severity: medium.
- Failing case: The NF budget is twice too small. NF is highest at 8.5 GHz at ss and
  x_slowhbt_fastrc_hot, where the section loses most (1.23 dB) and the gain is 8.33 dB, with the
  coils at 85 °C: +0.08 dB by hand. nf_wired reads 5.49 dB at x_slowhbt_fastrc_hot and 5.47 dB at ss
  with A2.
- Fix the plan must take: Budget 0.1 dB of NF and find it before building; hold nf_wired at ss and
  x_slowhbt_fastrc_hot in every attempt's record.
- Covered by: Attempt 3 missed nf_wired (5.52 dB); Le went from 0.21 to 0.19 nH and R_E was
  re-derived (failure notes, entry 49). `make check` of 8ffb77a: nf_wired 5.43 dB at worst
  (x_slowhbt_fastrc_hot), 5.39 dB at ss.

### G4

- Severity: medium.
- Failing case: The model bench stops. With the section in, the follower block at 3 zeros over 4
  poles misses by 1.12 dB at tt and 0.93 dB at x_slowhbt_fastrc_hot (limit 0.1 dB); 6 or 8 poles
  still miss. Its check reads magnitude only, while gd_spread reads the fit's phase.
- Fix the plan must take: Fit the follower block with 7 zeros over 8 poles, and hold the in-band
  delay error of each block to about 2 ps beside the 0.1 dB check.
- Covered by: `model/bench.py` fits the follower with 7 zeros over 8 poles and fails a block whose
  in-band delay misses its run by more than 2 ps (`fit_gd_err_*_ps`); the test
  `test_fit_delay_error_is_a_pure_delay_left_out`. `make check` of 8ffb77a: model_match 0.046 dB at
  worst, delay error at most 1.40 ps.

### G5

- Severity: low.
- Failing case: A2's delay is 5 ps worse in place than the plan predicted: 43.3 ps at
  x_slowhbt_fastrc_hot from the transistors against 38.2 ps, so A2 misses 40 ps.
- Fix the plan must take: Predict delay from runs in place, and size the section for 45–50 ps of
  rise from 3.5 to 8.5 GHz within G1 and G3.
- Covered by: Attempt 2 in place read 42.0 ps at x_slowhbt_fastrc_hot (entry 48). The kept section
  adds 55.2 ps more at 8.5 than at 3.5 GHz (`make equaliser`, tt); gd_spread in `make check` of
  8ffb77a: 33.7 ps (x_slowhbt_fastrc_hot) at worst.

### Checked and not checked

Checked and holding in the same review: the section's formulas and its delays alone (A1 36.8, 50.6
and 64.1 ps; A2 32.3, 49.9 and 75.2 ps at 3.5, 6 and 8.5 GHz); peak S21 at or above 9 dB in every
variant; rejection at 1.8 GHz at least 11.54 dB at ss; S11 −9.43 dB at worst; mu at least 1.107; no
DC path or ESD stress across the new capacitors; the MIMs' sizes. Not checked: p1db, overdrive,
recovery and VCE with the section, mismatch, IREF's tolerance, the drawn section's extraction, the
coils' coupling and self-resonance, and the pulse. Of these, p1db, overdrive, recovery and VCE with
the section built are held by `make check` of 8ffb77a, the overdrive bench at 3.5 and 8.5 GHz was run
on a copy of that tree (1.424 V at worst, as before the section), and the pulse by `make transients`
(record "ouruwb transients of the extracted core against the model").

## 9. Review of the plan for strong echoes

Before any design work, the specification and the plan of the change (benches that read every peak
from the first cycle, a pulse bench, then up to three attempts at protection that acts within one
cycle: the detector's collector from B1 to C1, a higher B2 or a larger detector, and a dual detector,
an OUT clamp or a stacked cascode) were given to one reviewer who had no part in them. Its findings
are V1–V8; the figures in its failing cases are its hand estimates from the netlists. U1–U6
are the findings of the Review of the amplifier with pads, limiter and equaliser, in the design-review
document. "Covered by" gives the run or test of each; figures labelled extracted come
from `make check` of 960ee0e (`signoff run signoff/ouruwb.toml`) unless another run is named,
and the attempts' figures (schematic) from `signoff sim --schematic` on copies of the tree, as the
Design failures, entries 54–57, give them.

### V1

- Severity: high.
- Failing case: With the detector's collector moved from B1 to C1, a settled tone no longer pulls B1
  down: Q1's mean current rises under a held tone and Q2 would reach about 1.7 V at ss (estimate).
- Fix: A stiff offset for K, or two detectors: a slow one on B1, a fast one on C1.
- Covered by: Shown by attempt 1: the 0 dBm tone climbs to 2.177 V at 43.8 ns (ss_cold, schematic;
  Design failures, entry 54). Built as two detectors on one K: Q_d (one unit) on B1, Q_f (six) on
  C1. The overdrive bench prints the settled peaks beside the figure: at 0 dBm 1.200 to 1.330 V, at
  −10 dBm 1.060 to 1.300 V (extracted).

### V2

- Severity: high.
- Failing case: C1 dips when Q1 turns off (its kick through Le and C_byp, up to about 0.4 V), and
  the dip adds to Q2's VCE = OUT − C1.
- Fix: Keep the kick off C1, or lift C1, or share the swing (clamp OUT to C1, stacked cascode).
- Covered by: B2 at VCC (R1 alone, the divider removed), so C1 sits a Vbe below VCC and Q1 takes its
  share, and Q_f's pull on C1 turns Q2 on. The pulse bench reads Q1 and Q2 apart: Q1 at most 1.200 V
  and Q2 1.533 V under pulses, Q1 1.300 V and Q2 1.652 V under the tone (extracted, 0 dBm).

### V3

- Severity: medium.
- Failing case: Q4's VCE is about OUT − 0.8 V, 1.47 V on OUT's peaks; a B2 ratio change lifts C1
  only 22–40 mV; C_k in series with the detector already puts about 11.7 fF on OUT.
- Fix: Read Q4 in the new benches; lift C1 by more than a ratio step; hold OUT's budget.
- Covered by: Q4 is read in pulse and overdrive on every peak: at most 1.389 V under pulses and
  1.411 V under the tone at 0 dBm; at −10 dBm Q4 is the highest device under the tone (1.315 V,
  ff_slowrc) (extracted, 0 dBm). B2 went to VCC (0.2 V at 1.8 V, not a ratio step). OUT's load from
  the limiter, from an AC run of the two limiter cells on the kit's models (tt, device capacitances
  only): 18.5 fF before, 25.7 fF now (+7.2 fF), and +0.6 fF of wiring on OUT in the extraction;
  eight Q_f units with 120 fF would have been +13.4 fF (Design failures, entry 56). Peak S21 rose
  (9.70 dB at worst, x_slowhbt_fastrc_hot, against 9.58 dB before).

### V4

- Severity: medium.
- Failing case: The benches read the detector's VCE as B1 − VEE; with its collector on C1 that is C1
  − VEE. The limiter's devices are not in iref_off nor in p1db.
- Fix: Read every device where its collector is.
- Covered by: pulse and overdrive read Q_f as C1 − VEE and Q_d as B1 − VEE; iref_off and p1db now
  read Q_f, Q_d and Q_o (vce_iref_off 1.359 V, vce_max 1.159 V, extracted).

### V5

- Severity: medium.
- Failing case: A new loop OUT → C_k → K → Q_f → C1 → Q2 → OUT, active only on strong signals; it
  may ring.
- Fix: Check its stability on large signals; a series resistor if needed.
- Covered by: Sixteen Q_f units stopped the transient at every corner run (entry 56). With six, no
  run of this change stopped, the probe's gain is back within 1 dB 2.06 to 11.02 ns after a 0 dBm
  train, and the pulse bench's fourth pulse peaks within 0.032 V of its first (extracted). No
  large-signal stability analysis of the loop was made, and no series resistor was tried.

### V6

- Severity: medium.
- Failing case: Only one pulse polarity and only 6 GHz tones are planned.
- Fix: Turned-over pulses, and tones at 3.5 and 8.5 GHz, as recorded runs.
- Covered by: `make strong`: pulses turned over 1.082 to 1.455 V, met at every corner at both
  levels; tones at 3.5 and 8.5 GHz 1.092 to 1.298 V at −10 dBm, up to 1.907 V at 0 dBm (3.5 GHz,
  ss_cold) (extracted, every corner; Strong echoes, sections 3 and 4).

### V7

- Severity: low.
- Failing case: Q_d's current through Lp lands on OUT at a sharp trailing edge; VCE after the burst
  or the train is not read.
- Fix: Read VCE over the recovery records too.
- Covered by: train_recovery reads Q1, Q2 and Q_f over its whole record: Q2 up to 1.541 V (ss_cold),
  Q1 1.198 V, Q_f 1.325 V under the 0 dBm train (extracted, every corner). The recovery bench's own
  burst is not read for VCE.

### V8

- Severity: low.
- Failing case: K's offset must stay near 11 Vt at −40 °C, or the detectors idle on, which costs
  P1dB and NF.
- Fix: Hold ip1db and NF at every corner with the offset chosen.
- Covered by: The offset went to about 7 Vt (R_k 17.6 kΩ, for faster action); ip1db −22.64 dBm and
  NF 5.13 dB (nf_wired 5.39 dB) at worst (extracted, every corner).

### U1

- Severity: high.
- Failing case: The limiter acted over nanoseconds against edges of 0.2 ns (the review's figures: Q2
  up to 2.02 V under 0 dBm monocycles).
- Fix: Protection within one cycle; benches that read every peak from the first cycle.
- Covered by: Built: Q_f on C1 and B2 at VCC; overdrive reads the whole record, pulse is new. Met at
  −10 dBm at every corner; 0 dBm out of reach after three attempts and pending: vce_pulse 1.393 to
  1.533 V at 0 dBm (ss_cold and ff_slowrc miss), 1.107 to 1.282 V at −10 dBm, vce_overdrive 1.537 to
  1.652 V at 0 dBm (every corner misses), 1.128 to 1.315 V at −10 dBm (extracted). The datasheet
  rates −10 dBm.

### U2

- Severity: medium.
- Failing case: NF has 0.07–0.11 dB of margin; the detector's Cbc path from OUT to B1 costs gain.
- Fix: Isolate the detector from B1; give the gain back to NF.
- Covered by: Built in the margin change (Design failures, entry 60). NF's breakdown by element
  (`make noise_breakdown`: the noise bench at ss, 8.5 GHz, each noise generator's share; an element's
  cost is NF less NF without its noise; extracted):

  | element | before (d1d4c92) | after |
  |---|---|---|
  | NF | 5.086 dB | 4.947 dB |
  | Q2, the cascode (its base resistance and collector noise) | 0.816 | 0.815 |
  | Q1 | 0.777 | 0.734 |
  | R_d | 0.319 | 0.296 |
  | R_stop | 0.149 | 0.165 |
  | Q3, the follower | 0.154 | 0.139 |
  | R_b2 | 0.131 | 0.137 |
  | R_hf | 0.116 | 0.126 |
  | R_iso | 0.112 | 0.113 |
  | L1 (coil loss) | 0.076 | 0.073 |

  After the input network (the T with Q1 and R_stop), the three largest are Q2 (0.82 dB), R_d
  (0.30 dB) and Q3 (0.14 dB), with R_b2 (0.14 dB) and R_hf (0.13 dB) of Q2's base network next; R_iso,
  a suspect of the review, costs 0.11 dB. Q2's share is its base network's noise carried into E1 by
  C_byp and its collector noise into C1's 166 fF of wiring (0.33 dB on the cells for a 163 fF stand-in).
  The margin work went to Q2's base network first: C_hf 0.32 → 0.49 pF and R_hf 22 → 14 Ω carry more of
  B2's noise current to VEE and lift the gain, R_d 196 → 211 Ω, and L1 1.45 → 1.55 nH and Lin
  0.3 → 0.42 nH hold flatness and S11. B2 bypassed to VEE alone gave 0.5 dB less NF but 3.62 dB of
  flatness; Q2 as four units 0.07 dB and 0.12 dB more flatness at ss (entry 60). The detector's Cbc
  path from OUT to B1: with Q_d's collector moved to VCC the gain rose 0.06 dB and NF did not move
  (one Q_d unit; the review's 0.33 dB was with four). Own rows (extracted, `make check` of this
  change): nf_wired ≤ 5.3 dB, 5.22 dB at worst (ss); nf_wired_high ≤ 5.5 dB (the kit's high-end sheet
  and cut values), 5.37 dB (ss); nf_wired_mismatch ≤ 5.5 dB over 10 samples at ss, 5.18–5.36 dB (`make wiring` on the tree of dc9f7b9;
  3 of the 10 are over nf_wired's 5.3 dB, which holds the nominal circuit);
  peak_s21_wired ≥ 9.5 dB, 9.72 dB (x_slowhbt_fastrc_hot).

### U3

- Severity: medium.
- Failing case: The mirror's degeneration after R_iso and R_B were cut to 750 Ω.
- Fix: Degeneration back in the emitters, or more Qref instances.
- Covered by: Built in the margin change (Design failures, entry 62): Qref as sixteen Nx=1 units,
  four to a row in its four rows of the array, so that its instance count matches Q1's (the kit
  gives each instance 10 % of area whatever its Nx). On the cells, 200 samples at tt gave ic1_ratio
  9.18–10.85 (sigma 0.268), none stopping at the bias check; eight Nx=2 units left one at 8.99.
  Degeneration in Q1's emitters was not taken: 8 Ω a unit degenerates 9 % and costs NF. On the
  extraction, `make mismatch` on the tree of dc9f7b9 (200 fixed-seed samples of the sparams bench at
  tt, Mismatch sweep: sparams at tt): ic1_ratio 9.30–10.70 (sigma 0.261), every sample judged and
  every one meeting every limit; peak S21 11.40 dB at worst.

### U4

- Severity: low.
- Failing case: Flatness at ss against 10 % on the all-pass shunt C.
- Fix: Centre C in the flatness window.
- Covered by: Built in the margin change (Design failures, entry 61): C from 0.55 to 0.50 pF
  (18.3 µm), which centres flatness in C's window, with R_d at 211 Ω for the gain at
  x_slowhbt_fastrc_hot. Own rows flatness_budget (≤ 2.8 dB; 2.60 dB at worst, ff_slowrc) and
  flatness_allpass (≤ 3 dB with C 10 % under and over; 2.93 dB at worst, ff_slowrc, +10 %), extracted,
  `make check` of this change. At 0.55 pF the same bench gave 3.04 dB (ss, +10 %). The stretch row
  gd_spread paid for it: 39.0 ps at worst (ss_cold) against 33.8 ps, still under 40 ps.

### U5

- Severity: medium.
- Failing case: CI took 33–36 min against the aim of 30; no_limiter reran twelve 46 ns transients.
- Fix: Aim each fault at a short bench; shorten the longest transients.
- Covered by: Built. Every fault runs only its row's bench, and each of those is short: no_limiter
  and qf_on_b1 the pulse bench (25–77 s a point), no_e3_bleed the iref_off bench, cbyp_in_ff the
  sparams bench, b1_feed_one_cut the wired bench, ro_decade_off the model bench. The p1db transient
  ends after the step past 1 dB and runs six of its small-signal steps for 15 ns; every printed
  figure is unchanged at all six corners and its ngspice time fell from 1155 to 687 s (extracted;
  Transients record, section 5, "Bench run times"). The recovery transient reads all of its record
  and was left as it is. `.ci/run` on a fresh clone of 0e9a07f with an empty HOME passed in 768 s
  (12.8 min, the venv's install included), with no other run on the machine, and repeated all 188
  values of `make check` of c515ec0. Its longest benches, by the run folders' times: the pulse bench
  under the two limiter faults (24 runs, 1048 s in all), overdrive (12 runs, 865 s in all, 101 s the
  longest) and p1db (6 runs, 852 s in all, 220 s the longest).

### U6

- Severity: low.
- Failing case: A CW blocker of −15 dBm at 3.5 GHz cut Q1's bias by 21 % (ff_slowrc); no row covers
  it.
- Fix: State the gain lost against blocker level in the datasheet.
- Covered by: `make strong`: the blocker bench from −30 to −10 dBm at every corner, gain lost at
  worst 0.41 dB at −25 dBm, 2.17 dB at −20 dBm, 8.82 dB at −15 dBm and 13.83 dB at −10 dBm; Q1's
  mean current at −15 dBm, ff_slowrc, falls 1.8 % (extracted; datasheet, Strong signals).

### Checked and not checked

Checked and holding in the same work: DRC and LVS of the drawn core with the new limiter
(`signoff run signoff/core.toml`); every other binding row at every corner on the extraction
(`make check` of 960ee0e). Not checked: +5 dBm and longer trains, pulses at other centre
frequencies, the schottky_nbl1 clamp and the stacked cascode (not tried: attempt 3 kept NF), start-up.
