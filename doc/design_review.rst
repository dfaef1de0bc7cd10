..
   ---------------------------------------------------------------------------
   design_review.rst  ouruwb review findings and what covers them
   ---------------------------------------------------------------------------

ouruwb design review
====================

The plan was reviewed before any circuit existed (DR1–DR8), again for two cases (S1, S2), after the
first cut (R1–R8), once more when the wire-loaded schematic needed a change to the cascode base
(C1–C8), on the drawn core (K1 onwards), on the drawn core's wiring and pins (W1–W5), on the plan
for pads, ESD and strong echoes (P1–P9), on the plan for the group-delay equaliser (G1–G5), and on
the plan for protection against strong echoes within one cycle (V1–V8, with the owner's U1–U6).

Each row is one finding: its failing case, its severity, the fix or the reason for none, and the
run or test that covers it with its status. The figures, the reasoning and the runs are in the
record "Design review: detail", in the section of the same number and under the finding's id;
its introduction says which figures are extracted and which schematic.

1. Review of the plan
---------------------

Found by hand analysis from the kit's model cards.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, status; detail
   * - DR1
     - Q1's Miller-multiplied Cbc shunts B1, so the T is not terminated by 2π·fT·Le (S11 −5 to
       −7 dB).
     - high
     - T fitted against the simulated Z at B1, with Le and the load; Q2's base bypassed partly to E1.
     - ``review_zb1`` (schematic), ``sparams`` s11_max_db (extracted): covered. Design review:
       detail, section 1, DR1.
   * - DR2
     - A high-Q load resonance above the band spoils flatness (7.8 dB with mid values).
     - high
     - R_d damps the load; R_L is small against jωLp in band.
     - ``review_load`` (schematic), ``sparams`` flat_db (extracted): covered. Design review:
       detail, section 1, DR2.
   * - DR3
     - A band edge on 3.5 GHz fails S11 at ff and rejection at ss.
     - medium
     - Edge placed below the band; the skirt kept at 1.8 GHz.
     - ``sparams`` s11_max_db and rej_1g8_db at every corner: covered. Design review: detail,
       section 1, DR3.
   * - DR4
     - mu ≤ 1 at ff near 10–12 GHz, and mu ≈ 1/\|S22\| at 0.1 GHz.
     - high
     - Damped load, bounded Q3 current, one Nx=10 for Q3, R_o, a 1 kΩ bleed at RFOUT.
     - ``sparams`` mu_min at every corner; to 100 GHz in a scratch sweep only. Design review:
       detail, section 1, DR4.
   * - DR5
     - A follower biased by an rsil emitter resistor runs 3.0–9.6 mA over the corners.
     - medium
     - Q3's current comes from the mirrored sink Q4.
     - ``power`` (extracted; Q3's own current can't be probed), ``review_bias`` (schematic):
       covered. Design review: detail, section 1, DR5.
   * - DR6
     - Gain and S11 follow Q1's current steeply; a 1–2 instance reference mismatches by 8–10 %.
     - medium
     - IREF ±5 % by condition, Qref four separate instances, both sweeps recorded.
     - ``make iref``, ``make mismatch`` (200 of 200 met), ``peak_s21_mismatch``, all of dc9f7b9's
       circuit; Qref now sixteen units (U3). Design review: detail, section 1, DR6.
   * - DR7
     - Le's series R drops Q1's current by 16 %.
     - medium
     - R_E = 10 × (Le's R + the E1 route's R) in Qref's emitter; R_Bc returns the base currents.
     - ``sparams`` ic1_ratio (``make pins`` of 8ffb77a): covered. Design review: detail,
       section 1, DR7.
   * - DR8
     - A model built from an HPF-only deck misses Cbc's coupling by 0.5–2 dB.
     - medium
     - The input fitted as one two-port from one deck, cut at OUT; a cut at C1 erred (design
       failure 27).
     - ``model`` peak_err_db (extracted): covered. Design review: detail, section 1, DR8.

2. Second review of the plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, status; detail
   * - S1
     - With VCC up and IREF off, Q4 saw 1.68 V and Q1 1.43 V at 1.98 V, 85 °C.
     - high
     - Bleeds at Q3's emitter (20 kΩ) and at Q2's emitter (92 kΩ).
     - Own row ``vce_iref_off``; the fault ``no_e3_bleed`` fails it: covered. Design review:
       detail, section 2, S1.
   * - S2
     - Most extracted rows would never see the wiring of the assembled core.
     - high
     - The drawn unit is the whole core, and every row runs on its extraction.
     - ``signoff/ouruwb.toml`` lists ``lna_core`` with its layout key: covered. Design review:
       detail, section 2, S2.

3. Review of the first cut
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, status; detail
   * - R1
     - No wire loads in any schematic; 60 fF at B1 takes S11 at ff from −9.68 to −8.04 dB.
     - high
     - Planned route C and MIM bottom plates in every block; C1, L1, Cext, Le, Lp, load refitted.
     - Schematic with wire loads, then extracted rows: covered; B1's drawn wiring is over the
       plan's budget. Design review: detail, section 3, R1.
   * - R2
     - Cext's bottom plate on B1 (54 fF), and a Cext seven times Q1's input capacitance.
     - high
     - Cext top plate first, its plate on N1, now 3.37 pF; C1's plate faces RFIN.
     - ``cells/hpf.sp``, the drawn core's extraction, ``sparams`` s11_max_db: covered. Design
       review: detail, section 3, R2.
   * - R3
     - The ground port was GND (node 0), and no bench saw supply or ground routes.
     - medium
     - Ground ports are VEE; ``cells/board.sp`` lumps the routes; a damped VCC–VEE decoupling.
     - ``sparams`` with routes; route variants on the schematic; on the extraction, K-rows.
       Design review: detail, section 3, R3.
   * - R4
     - Fast HBTs with slow passives were worst and no corner had them.
     - medium
     - Locked as corner ff_slowrc.
     - Every row at ff_slowrc, extracted (``make check``): covered. Design review: detail,
       section 3, R4.
   * - R5
     - A circuit fault patched into cells/ will not reach an extraction, and F1 could not fail mu.
     - high
     - F1 now names S11; each circuit fault patches the cell and ``layout/lna_core.py`` both.
     - Faults ``cbyp_in_ff``, ``no_e3_bleed`` and F2 ``ro_decade_off`` fail their rows: covered.
       Design review: detail, section 3, R5.
   * - R6
     - IP1dB is set by Q3's class-A current, 3.9 mA at −40 °C: −22.87 dBm at ff.
     - medium
     - The sink is 24 instances, so Q3 runs at 15 × IREF (7.5 mA at 27 °C).
     - ``p1db`` ip1db_dbm, ``power``: covered. Design review: detail, section 3, R6.
   * - R7
     - S22 is about −3.5 dB in band, and no row asks for it.
     - low
     - Stated in the datasheet.
     - ``sparams`` s22_max_db; the datasheet's section on S22: stated. Design review: detail,
       section 3, R7.
   * - R8
     - No review table with severities, documents cited by file name, long file headers.
     - low
     - This table, and the specification's style paragraph on every file.
     - Reading. Design review: detail, section 3, R8.

4. Review of the cascode-base change
------------------------------------

Q2's base was bypassed partly to Q1's emitter, with a damped bypass to VEE, after no refit of
the planned circuit reached S11 ≤ −8 dB. C1–C6 were shown by scratch runs on a copy of the cells
before their final values, C8 partly by reasoning; the fix column gives what the final values do.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, status; detail
   * - C1
     - With C_byp 5.4 pF on E1, mu fell below 1 from 25 to 66 GHz; a 0.12 nH source oscillated.
     - high
     - Refit with mu held to 100 GHz: C_byp 0.47 pF, C_hf 0.32 pF with R_hf, a 2.9 Ω stopper R_b2.
     - ``sparams`` mu_min (extracted); to 100 GHz in scratch sweeps only, with R_stop (K-rows).
       Design review: detail, section 4, C1.
   * - C2
     - A larger C_byp was the destabilising direction, and the plan asked for C_byp ≥ 5 pF.
     - high
     - C_byp is sized from stability.
     - Scratch sweep of C_byp at ±20 %, five corners: covered. Design review: detail, section 4,
       C2.
   * - C3
     - Stability and match rode on the ground-route estimate (mu −1.23 to +0.27 at ff_slowrc).
     - medium
     - The refit held mu ≥ 1.02 to 100 GHz with the ground route at 3× its estimate.
     - Route variants under R3; the drawn core must hold the ground near 10 pH. Design review:
       detail, section 4, C3.
   * - C4
     - The E1 route (30 ± 15 pH) could use all of the S11 margin.
     - medium
     - Held within the stressed refit.
     - E1 route at 15 and 45 pH: covered. Design review: detail, section 4, C4.
   * - C5
     - NF 4.63 dB at ss against the plan's 4 dB budget; Q2's noise reaches E1 through C_byp.
     - medium
     - NF held to 4.5 dB at ss in the refit; the plan's 4 dB is not met, the 5.5 dB limit is.
     - ``noise`` nf_max_db (extracted). Design review: detail, section 4, C5.
   * - C6
     - A 1 ns VCC ramp put 1.98 V across Q2 at ff, because B2 lags VCC.
     - low
     - VCC rise time of 20 ns or more is a condition of use.
     - Scratch transient of the committed cells: stated as a condition. Design review: detail,
       section 4, C6.
   * - C7
     - The sweep ended at 29.51 GHz, so mu was not judged at 30 GHz.
     - low
     - The deck sweeps to 31 GHz, and the post interpolates the 30 GHz end.
     - tests/test_rfpost.py, test_span_end_interpolated_and_nothing_past_it: covered. Design
       review: detail, section 4, C7.
   * - C8
     - Power margin 8 % at tt, against the plan's 26 %.
     - low
     - None. The margin was spent on input P1dB (R6).
     - ``power`` (extracted and schematic): no fix. Design review: detail, section 4, C8.

5. Review of the drawn core
---------------------------

The drawn core, its extraction and the base stopper R_stop were reviewed on a copy of the project,
with the wiring and via resistance that the extraction leaves out put back by hand. The fix column
gives what the committed core does.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, status; detail
   * - K1
     - R_E and Q4's emitter resistors joined by one cut at each end: Q1 at 14.1 × IREF once put back.
     - high
     - Cuts along both contacts of every resistor that carries current; R_E re-derived.
     - ``make extract`` (DRC, LVS), ``sparams`` ic1_ratio (extracted): covered. Design review:
       detail, section 5, K1.
   * - K2
     - The C1 rail was one 0.6 µm Metal2 line of 27 Ω: NF at ss 6.06 dB once put back.
     - high
     - A 3 µm Metal2 rail with Metal3 along Q1's rows (about 0.3 Ω end to end).
     - ``noise`` nf_max_db (extracted, the rail's remaining resistance left out). Design review:
       detail, section 5, K2.
   * - K3
     - Q3's 9 mA collector, the E3 rail, Q2's collectors and R_E's cuts were over the current limits.
     - high
     - Cut arrays, plates and wider straps for Q3, Q2 and R_L.
     - Reading of ``layout/lna_core.py``; no check in CI counts cuts. Design review: detail,
       section 5, K3.
   * - K4
     - R_stop and R_b2 were several times their values through single cuts (NF, flatness at ss).
     - medium
     - Cuts along the whole contacts (K1); R_stop is now 3.5 Ω.
     - ``make extract``; ``noise`` and ``sparams``. Design review: detail, section 5, K4.
   * - K5
     - The ground route has little margin on the extraction: 30 pH failed flatness and S11 at most
       corners.
     - medium
     - VEE's pin label beside E1, where Le returns; the README's pin table states the condition.
     - The VEE row of the README's pin table, joined within 15 pH: stated as a condition. Design
       review: detail, section 5, K5.
   * - K6
     - The E1 rail's estimate assumed Metal3 and Metal4 where only Metal4 was drawn; ivcc_core_ma
       printed negative.
     - low
     - E1 is now Metal4 and Metal5 (0.35 Ω); the current's sign is mended.
     - ``cells/board.sp``; ``power`` ivcc_core_ma: covered. Design review: detail, section 5, K6.

What this review checked and held, and what it did not check: Design review: detail, section 5,
checked and not checked.

6. Review of the drawn core's wiring
------------------------------------

The drawn core was read again with the resistance that the capacitance-only extraction leaves out
put back by hand (W1, W2), against what a chip adds at the pins (W3, W4) and against the kit's
current limits (W5). The fix column gives what the committed core does.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, status; detail
   * - W1
     - NF held only because the extraction leaves out wire resistance: 6.16 dB at ss once put back.
     - high
     - R_stop combed, B1 on Metal4 and Metal5 fed near its middle, links with eight cuts a level;
       the plan's budget is not met.
     - Rows nf_wired, peak_s21_wired; ``make wiring``; fault b1_feed_one_cut;
       ``tests/test_wired.py``. Design review: detail, section 6, W1.
   * - W2
     - ``parasitics = "rc"`` is not usable on this core.
     - medium
     - The locked rows keep the capacitance-only extraction; the own bench ``wired`` stands in.
     - Pending row wire_resistance ('tool:'); rows nf_wired and peak_s21_wired at every corner.
       Design review: detail, section 6, W2.
   * - W3
     - A pad or ESD load at RFIN breaks S11 (50 fF: −7.67 dB at ff).
     - high
     - A 31 fF pad and the kit's 2 kV ESD pair at RFIN and RFOUT in every bench; 0.3 nH at RFIN.
     - sparams and noise rows with the pads (``make check`` of 21efc7e); ``make pins``: covered.
       Design review: detail, section 6, W3.
   * - W4
     - A strong echo puts more than 1.5 V across Q2 (0 dBm at 6 GHz: 2.03–2.10 V).
     - high
     - A limiter pulls B1 down on OUT's peaks; R_iso 750 Ω; absolute maximum 0 dBm.
     - vce_overdrive, recovery_ns, fault no_limiter (``make check`` of 21efc7e); at 0 dBm now
       see U1. Design review: detail, section 6, W4.
   * - W5
     - Q3's collector left on one 3.98 µm Metal3 strap: 2.31 mA/µm against the kit's 2 mA/µm.
     - medium
     - A 6.48 µm Metal3 plate with Metal4 and Via3 over it; one Q1 collector strip doubled.
     - The wired bench checks every recorded strap and stack; the rest read by hand (K3).
       Design review: detail, section 6, W5.

What this work checked and held, and what it did not check: Design review: detail, section 6,
checked and not checked.

7. Review of the plan for pads, ESD and strong echoes
-----------------------------------------------------

The plan for the next change was given, with the specification, to one reviewer who had no part in
it. Its figures come from scratch runs on a copy of the rewired core at eeb1d51 or from hand
estimates. The fixes were then built; the last column gives the run of each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix the plan must take
     - covered by, status; detail
   * - P1
     - A junction clamp from OUT to VCC can't hold Q2 (2.01 V at ff, 0 dBm).
     - high
     - A clamp with a named reference, a knee between +0.20 and +0.43 V, its current and power.
     - Not built as a clamp; the limiter instead, vce_overdrive (``make check`` of 21efc7e).
       Design review: detail, section 7, P1.
   * - P2
     - A lower DC VCE for Q2 only moves the stress to Q1.
     - high
     - Bound OUT's peak instead of sharing it between Q1 and Q2.
     - The limiter bounds OUT's peak; vce_overdrive prints each device (of 21efc7e). Design
       review: detail, section 7, P2.
   * - P3
     - The follower's sink Q4 breaks the limit too: Cout charges on the peaks and Q3 saturates.
     - high
     - A bound for E3 (about 1.52 V at 1.98 V); the bench prints Q4.
     - The overdrive bench reads Q4 and E3 (``make check`` of 21efc7e). Design review: detail,
       section 7, P3.
   * - P4
     - 6 GHz is not the worst tone: 3.5 GHz at 0 dBm gives Q2 2.228 V (ff).
     - high
     - Absolute maximum over 3.5–8.5 GHz; overdrive run at 3.5 and 8.5 GHz too.
     - Overdrive bench at 3.5 and 8.5 GHz, every corner (on 21efc7e); the datasheet's rating.
       Design review: detail, section 7, P4.
   * - P5
     - The 0 dBm transients stop with "Timestep too small" inside an npn13G2.
     - medium
     - Both levels run at all six corners before sizing; settings into the tool notes.
     - Both benches at every corner (``make check`` of 21efc7e); settings in the decks' headers.
       Design review: detail, section 7, P5.
   * - P6
     - The clamp's capacitance at OUT is worth about 30 fF, and capacitance there costs flatness.
     - medium
     - A capacitance budget for the clamp and its flatness cost at each corner.
     - C_k at OUT; Lp cut to 2.0 nH; flatness in ``make check`` of 21efc7e. Design review:
       detail, section 7, P6.
   * - P7
     - Without a series coil at RFIN, pad and ESD fail S11 at every corner and raise NF at ss.
     - medium
     - The series coil (about 0.25–0.3 nH with its route); wired rows run with the pad.
     - Built at 0.3 nH; every bench with the pads (``make check`` of 21efc7e); ``make pins``.
       Design review: detail, section 7, P7.
   * - P8
     - The overdrive figure must wait for the tone to settle (E3 shifts over 20–30 ns).
     - low
     - At least 40 ns of tone, read over its last part.
     - The overdrive bench's read window; e3_drift_mv printed. Design review: detail, section 7,
       P8.
   * - P9
     - At 0 dBm, ss_cold, collector-substrate junctions conduct; Q3's base-emitter reversed 1.22 V.
     - low
     - These stresses listed with the absolute maximum in the datasheet.
     - The datasheet's absolute maximum ratings, before the limiter; not run again. Design review:
       detail, section 7, P9.

What this review checked and held, and what it did not check: Design review: detail, section 7,
checked and not checked.

8. Review of the plan for the group-delay equaliser
----------------------------------------------------

The plan for the equaliser, a bridged-T all-pass between the follower and the RFOUT pad in two
sizings (A1, A2), was given, with the specification, to one reviewer who had no part in it, who
built both and ran them on the extracted core at 21efc7e. The fixes went into the attempts of the
failure notes (entries 46–51).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix the plan must take
     - covered by, status; detail
   * - G1
     - Flatness fails: the section ends on the RFOUT pad and its ESD pair (about 84 fF).
     - high
     - A series coil of R²·C_pad ≈ 0.21 nH before the pad; every row predicted from runs in place.
     - L_o 0.21 nH; attempts run in place; flatness in ``make check`` of 8ffb77a. Design review:
       detail, section 8, G1.
   * - G2
     - Routes to the capacitors cost flatness, and S11 at ff.
     - medium
     - Route inductance out of the shunt coil, C_b recomputed, the shunt leg to the board's ground.
     - C on its own pin EQG; ``make check`` of 8ffb77a. Design review: detail, section 8, G2.
   * - G3
     - The NF budget is twice too small (nf_wired 5.49 dB at x_slowhbt_fastrc_hot with A2).
     - medium
     - Budget 0.1 dB of NF; hold nf_wired at ss and x_slowhbt_fastrc_hot in every attempt.
     - Attempt 3 missed; Le 0.19 nH; nf_wired in ``make check`` of 8ffb77a. Design review:
       detail, section 8, G3.
   * - G4
     - The model bench stops: the follower block at 3 zeros over 4 poles misses by up to 1.12 dB.
     - medium
     - 7 zeros over 8 poles; each block's in-band delay error held to about 2 ps.
     - ``model/bench.py`` (``fit_gd_err_*_ps``) and its test; model_match in ``make check`` of 8ffb77a.
       Design review: detail, section 8, G4.
   * - G5
     - A2's delay is 5 ps worse in place than predicted, so A2 misses 40 ps.
     - low
     - Delay predicted from runs in place; 45–50 ps of rise within G1 and G3.
     - Attempt 2; ``make equaliser``; gd_spread in ``make check`` of 8ffb77a. Design review:
       detail, section 8, G5.

What this review checked and held, and what it did not check: Design review: detail, section 8,
checked and not checked.

9. Review of the plan for strong echoes
---------------------------------------

V1–V8 are the findings of one reviewer who had no part in the plan, from hand estimates on the
netlists; U1–U6 are the owner's. Extracted figures come from ``make check`` of 960ee0e unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, status; detail
   * - V1
     - With the detector's collector on C1, a settled tone no longer pulls B1 down.
     - high
     - A stiff offset for K, or two detectors: a slow one on B1, a fast one on C1.
     - Shown by attempt 1; built as Q_d on B1 and Q_f on C1; overdrive prints settled peaks.
       Design review: detail, section 9, V1.
   * - V2
     - C1 dips when Q1 turns off, and the dip adds to Q2's VCE = OUT − C1.
     - high
     - Keep the kick off C1, or lift C1, or share the swing.
     - B2 at VCC; the pulse bench reads Q1 and Q2 apart (extracted). Design review: detail,
       section 9, V2.
   * - V3
     - Q4's VCE is about OUT − 0.8 V; a B2 ratio step lifts C1 little; C_k loads OUT.
     - medium
     - Read Q4 in the new benches; lift C1 by more than a ratio step; hold OUT's budget.
     - Q4 read in pulse and overdrive; B2 at VCC; OUT's load from an AC run. Design review:
       detail, section 9, V3.
   * - V4
     - The benches read the detector's VCE as B1 − VEE; iref_off and p1db miss the limiter.
     - medium
     - Read every device where its collector is.
     - pulse, overdrive, iref_off and p1db read Q_f, Q_d and Q_o (extracted): covered. Design
       review: detail, section 9, V4.
   * - V5
     - A new loop OUT → C_k → K → Q_f → C1 → Q2 → OUT, active on strong signals, may ring.
     - medium
     - Check its stability on large signals; a series resistor if needed.
     - No run stopped with six Q_f units; no large-signal stability analysis made. Design
       review: detail, section 9, V5.
   * - V6
     - Only one pulse polarity and only 6 GHz tones are planned.
     - medium
     - Turned-over pulses, and tones at 3.5 and 8.5 GHz, as recorded runs.
     - ``make strong`` (extracted, every corner). Design review: detail, section 9, V6.
   * - V7
     - Q_d's current through Lp lands on OUT at a sharp trailing edge; VCE after a burst unread.
     - low
     - Read VCE over the recovery records too.
     - train_recovery reads Q1, Q2 and Q_f; the recovery bench's burst is not read for VCE.
       Design review: detail, section 9, V7.
   * - V8
     - K's offset must stay near 11 Vt at −40 °C, or the detectors idle on.
     - low
     - Hold ip1db and NF at every corner with the offset chosen.
     - Offset about 7 Vt; ip1db and NF at every corner (extracted). Design review: detail,
       section 9, V8.
   * - U1
     - The limiter acted over nanoseconds against edges of 0.2 ns.
     - high
     - Protection within one cycle; benches that read every peak from the first cycle.
     - Built. Met at −10 dBm at every corner; 0 dBm pending after three attempts. Design review:
       detail, section 9, U1.
   * - U2
     - NF has 0.07–0.11 dB of margin; the detector's Cbc path from OUT to B1 costs gain.
     - medium
     - Isolate the detector from B1; give the gain back to NF.
     - Built: C_hf 0.49 pF, R_hf 14 Ω, R_d 211 Ω; after the T, Q2 costs 0.82 dB, R_d 0.30, Q3 0.14
       (``make noise_breakdown``); nf_wired 5.22 dB, own rows. Design review: detail, section 9, U2.
   * - U3
     - The mirror's degeneration after R_iso and R_B were cut to 750 Ω.
     - medium
     - Degeneration back in the emitters, or more Qref instances.
     - Built: Qref as sixteen Nx=1 units; ``make mismatch``: 200 of 200 samples judged and met (extracted). Design
       review: detail, section 9, U3.
   * - U4
     - Flatness at ss against 10 % on the all-pass shunt C.
     - low
     - Centre C in the flatness window.
     - Built: C at 0.50 pF; own row flatness_allpass, 2.93 dB at worst with C ±10 % (extracted).
       Design review: detail, section 9, U4.
   * - U5
     - CI took 33–36 min against the aim of 30; no_limiter reran twelve 46 ns transients.
     - medium
     - Aim each fault at a short bench; shorten the longest transients.
     - Built: limiter faults on the pulse bench, p1db ends past 1 dB (figures unchanged);
       ``.ci/run`` of 0e9a07f 768 s. Design review: detail, section 9, U5.
   * - U6
     - A CW blocker of −15 dBm at 3.5 GHz cut Q1's bias by 21 % (ff_slowrc); no row covers it.
     - low
     - State the gain lost against blocker level in the datasheet.
     - ``make strong``, blocker bench at every corner; datasheet, Strong signals: stated. Design
       review: detail, section 9, U6.

What this work checked and held, and what it did not check: Design review: detail, section 9,
checked and not checked.
