..
   ---------------------------------------------------------------------------
   design_review.rst  ouruwb review findings and what covers them
   ---------------------------------------------------------------------------

ouruwb design review
====================

The plan was reviewed before any circuit existed (DR1–DR8), again for two cases (S1, S2), after the
first cut (R1–R8), and once more when the wire-loaded schematic needed a change to the cascode base
(C1–C8). Each row gives the failing case, its severity, the fix or the reason for none, and the run
or test that covers it, with its figure. Every figure is **schematic**, because no layout is drawn
yet. Unless a row names another run, figures come from ``signoff sim signoff/ouruwb.toml
sparams noise power iref_off p1db review_zb1 review_load review_bias --corner
tt,ss,ss_cold,ff,ff_slowrc`` on the cells as committed, and the rows' own figures also from
``signoff run signoff/ouruwb.toml`` (``make check``).

1. Review of the plan
---------------------

The first eight findings were found by hand analysis from the kit's model cards.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The T is not terminated by 2π·fT·Le: Q1's Cbc, Miller-multiplied, shunts B1, so S11 reached
       −5 to −7 dB with the plan's first values.
     - high
     - The T is fitted against the simulated impedance at B1, with Le and the load. Q2's base is
       now bypassed partly to E1 (C1–C8), which lowers the Miller shunt.
     - ``review_zb1``: Re Z(B1) 27–41 Ω from 3.5 to 8.5 GHz over the corners against 2π·fT·Le of
       62–90 Ω. ``sparams`` s11_max_db −9.31 dB worst (ss_cold).
   * - DR2
     - A high-Q load resonance above the band spoils flatness (7.8 dB with mid values).
     - high
     - R_d damps the load, R_L is small against jωLp in band.
     - ``review_load``: f0 9.3–12.0 GHz, tank Q 0.77–0.85. ``sparams`` flat_db 1.93–2.30 dB.
   * - DR3
     - A band edge on 3.5 GHz fails S11 at ff and rejection at ss.
     - medium
     - The edge is placed below the band and the skirt is kept at 1.8 GHz.
     - ``sparams`` s11_max_db ≤ −9.31 dB and rej_1g8_db ≥ 12.11 dB (ss) at every corner.
   * - DR4
     - mu ≤ 1 at ff near 10–12 GHz, and mu ≈ 1/\|S22\| at 0.1 GHz.
     - high
     - Damped load, bounded Q3 current, one Nx=10 for Q3, R_o, and a 1 kΩ bleed at RFOUT.
     - ``sparams`` mu_min ≥ 1.102 at every corner, at 0.1 GHz. Up to 100 GHz (scratch sweep of the
       committed cells, five corners): mu ≥ 1.103.
   * - DR5
     - A follower biased by an rsil emitter resistor runs 3.0–9.6 mA over the corners.
     - medium
     - Q3's current comes from the mirrored sink Q4.
     - ``power`` ic3_ma 5.85–8.71 mA = 15 × IREF within 3 %. ``review_bias`` ratio4 14.61–15.16.
   * - DR6
     - Gain and S11 follow Q1's current steeply, and a 1–2 instance reference mismatches by 8–10 %.
     - medium
     - IREF is ±5 % by condition, Qref is four separate instances, and both sweeps are recorded.
     - ``make mismatch`` (mismatch record): 200 of 200 samples meet every limit, ic1_ratio 9.38–10.79.
       ``make iref`` (IREF record). ``peak_s21_mismatch`` row, 20 samples.
   * - DR7
     - Le's series R drops Q1's current by 16 %.
     - medium
     - R_E = 10 × (Le's R + the E1 route's R) in Qref's emitter, and R_Bc returns the base currents.
     - ``power`` ic1_ratio 9.76 (ss) to 10.19 (ff_slowrc).
   * - DR8
     - A model built from an HPF-only deck misses Cbc's coupling by 0.5–2 dB.
     - medium
     - The input is to be fitted as one two-port with Q1 and Le.
     - Not built: the model is on the pending list.

2. Second review of the plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - With VCC up and IREF off, Q4 saw 1.68 V and Q1 1.43 V at 1.98 V, 85 °C.
     - high
     - Bleeds at Q3's emitter (20 kΩ) and at Q2's emitter (92 kΩ).
     - Own row ``vce_iref_off`` (bench ``iref_off``): 1.347 V worst (ff_slowrc, 85 °C). Fault
       ``no_e3_bleed`` fails it (1.666 V at ff, 85 °C).
   * - S2
     - Most extracted rows would never see the wiring of the assembled core.
     - high
     - The drawn unit is the whole core, and every row runs on its extraction.
     - Not built: the layout is on the pending list.

3. Review of the first cut
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - No wire loads in any schematic. 60 fF at B1 takes S11 at ff from −9.68 to −8.04 dB.
     - high
     - Every block carries its planned route capacitance and MIM bottom plates (15 aF/µm²). C1, L1,
       Cext, Le, Lp and the load were refitted to S11 ≤ −9 dB, flatness ≤ 2.5 dB and IP1dB ≥
       −23 dBm at five corners.
     - With wire loads and the first-cut values, S11 was −6.33 dB (ff). After the refit:
       s11_max_db −9.31 dB, flat_db 2.30 dB, ip1db −22.58 dBm, each at its worst corner.
   * - R2
     - Cext's bottom plate on B1 (54 fF), and a Cext seven times Q1's input capacitance.
     - high
     - Cext is written top plate first, so its plate sits on N1. It is now 3.37 pF (34 fF of plate).
       C1's plate faces RFIN, since on N1 it would resonate with L1 near 15 GHz.
     - ``cells/hpf.sp``. ``sparams`` s11_max_db as above.
   * - R3
     - The ground port was GND (node 0 in every subcircuit), and no bench saw supply or ground routes.
     - medium
     - Ground ports are VEE. ``cells/lna.sp`` lumps the coil, VCC and ground routes. A damped
       25.5 pF decoupling (5.3 Ω) sits from VCC to VEE.
     - ``sparams`` with routes, as above. Route variants (scratch sweep, five corners): ground at
       0 and 30 pH, E1 route at 15 and 45 pH, VCC route at 120 pH give S11 −8.54 dB (ground 30 pH)
       and flatness 2.86 dB at worst, and mu ≥ 1.103 up to 100 GHz.
   * - R4
     - Fast HBTs with slow passives were worst and no corner had them.
     - medium
     - Locked as corner ff_slowrc.
     - Every row at ff_slowrc: S11 −9.37 dB, flatness 2.30 dB, ip1db −22.58 dBm (worst of all).
   * - R5
     - A circuit fault patched into cells/ will not reach an extraction, and F1 could not fail mu.
     - high
     - F1 now names flatness. Faults are to be planted in the layout script too once it exists.
     - Fault ``cbyp_in_ff`` (C_byp sized in fF) fails flatness (3.20 dB at ss) and S11 at every
       corner, and mu holds (1.102). The layout half is on the pending list.
   * - R6
     - IP1dB is set by Q3's class-A current, which is 3.9 mA at −40 °C: −22.87 dBm at ff.
     - medium
     - The sink is 24 instances, so Q3 runs at 15 × IREF (7.5 mA at 27 °C).
     - ``p1db`` ip1db_dbm −22.58 dBm worst (ff_slowrc), −18.04 dBm at ss. ``power`` 23.9 mW at tt.
   * - R7
     - S22 is about −3.5 dB in band, and no row asks for it.
     - low
     - Stated in the datasheet.
     - ``sparams`` s22_max_db −2.88 (ff) to −3.48 dB (ss_cold). The datasheet is pending.
   * - R8
     - No review table with severities, project files citing documents by file name, and long file
       headers.
     - low
     - This table, and the style of the specification's style paragraph on every file.
     - Reading.

4. Review of the cascode-base change
------------------------------------

After wire loads, no refit of the planned circuit reached S11 ≤ −8 dB. The best was −8.15 dB, and
that needed an ideal quiet return for C_byp (the failure notes give the attempts). Q2's base was
then bypassed partly to Q1's emitter, with a damped bypass to VEE. The change was reviewed on a copy
of the cells before their final values. Findings C1–C6 were shown by scratch runs on that copy, and
C8 partly by reasoning. The fix column gives what the final values do.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - With C_byp 5.4 pF on E1, mu fell below 1 from 25 to 66 GHz (−0.55 at 29.5 GHz, ff_slowrc),
       and a 0.12 nH source oscillated at 32 GHz.
     - high
     - Refit with mu held to 100 GHz at nominal and stressed routes. C_byp 0.47 pF, C_hf 0.32 pF
       with R_hf 30 Ω, a 2.9 Ω stopper R_b2 in Q2's base.
     - ``sparams`` mu_min ≥ 1.102. Up to 100 GHz (scratch sweep, five corners): mu ≥ 1.103.
   * - C2
     - A larger C_byp was the destabilising direction, and the plan asked for C_byp ≥ 5 pF.
     - high
     - C_byp is sized from stability.
     - C_byp at ±20 % (scratch sweep, five corners): S11 −8.98 dB worst, mu ≥ 1.103 to 100 GHz.
   * - C3
     - Stability and match rode on the ground-route estimate (mu −1.23 to +0.27 at ff_slowrc from
       0 to 40 pH).
     - medium
     - The refit held mu ≥ 1.02 to 100 GHz with the ground route at 3× its estimate.
     - Route variants under R3. The drawn core must hold the ground connection near 10 pH.
   * - C4
     - The E1 route (30 ± 15 pH) could use all of the S11 margin.
     - medium
     - Held within the stressed refit.
     - E1 route at 15 and 45 pH: S11 −8.92 and −9.10 dB worst.
   * - C5
     - NF 4.63 dB at ss against the plan's 4 dB budget. Q2's noise reaches E1 through C_byp.
     - medium
     - NF held to 4.5 dB at ss in the refit. The plan's 4 dB is not met, and the 5.5 dB limit is.
     - ``noise`` nf_max_db 4.50 dB (ss, 8.5 GHz), 2.18–3.25 dB elsewhere.
   * - C6
     - A 1 ns VCC ramp put 1.98 V across Q2 at ff, because B2 lags VCC.
     - low
     - VCC rise time of 20 ns or more is a condition of use.
     - Scratch transient of the committed cells, largest VCE of Q2: 1.90–1.93 V at 1 ns, 1.42 V at
       5 ns, 1.13 V at 20 ns (ff, ff_slowrc).
   * - C7
     - The sweep ended at 29.51 GHz, so mu was not judged at 30 GHz.
     - low
     - The deck sweeps to 31 GHz, and the post interpolates the 30 GHz end.
     - tests/test_rfpost.py, test_span_end_interpolated_and_nothing_past_it.
   * - C8
     - Power margin 8 % at tt, against the plan's 26 %.
     - low
     - None. The margin was spent on input P1dB (R6).
     - ``power`` 23.9 mW at tt, 25.1 mW at tt with IREF +5 % (``signoff sim signoff/ouruwb.toml
       power --corner tt --at iref_scale=1.05``).
