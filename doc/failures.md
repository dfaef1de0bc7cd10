# Design failures met, with cause and fix

Each entry gives what failed, the run that showed it, the cause and the change. Figures are schematic
unless an entry says extracted. Entries 1–12 are from the first cut, without wire loads.

1. **S11 −6.0 to −6.7 dB in the upper band with the plan's first cut** (scratch harness, four corners:
   C1 0.87 pF, L1 2 nH, Cext 2.4 pF, Le 0.35 nH, Lp 1.6 nH, R_L 9 Ω, R_d 100 Ω). Cause: the real part at B1
   is 26–32 Ω, not 2π·fT·Le ≈ 70 Ω (Cbc's Miller shunt, DR1), and C2 = Cext in series with Cbe was too
   small. Fix: C1, L1, Cext, Le, Lp, R_L and R_d fitted together in ngspice at all four corners (Nelder–Mead
   on S11, flatness, rejection, peak gain and NF): C1 1.49 pF, Cext 5.4 pF, L1 1.53 nH, Le 0.3 nH,
   Lp 2.5 nH, R_L 4.0 Ω, R_d 118 Ω. s11_max_db was then −9.68 dB at worst (ff).
2. **The plan's R_L ≈ 8–10 Ω and R_d ≈ 100 Ω left S11 and flatness short together.** The fit moved R_L to
   4 Ω (the smallest rsil it was allowed) and let Lp rise to 2.5 nH (its bound); a free fit went to a
   20 dB, 6 GHz tank (Lp 4 nH), which was not taken: it would trade P1dB and corner spread for gain.
3. **mu = 1.00 at 0.1 GHz** (first harness). Cause: with Cout alone the output is open at 0.1 GHz,
   |S22| → 1. Fix: the 1 kΩ rppd bleed at RFOUT (DR4); mu_min was then ≥ 1.104 at every corner.
4. **The stability factor was first computed in the source plane** (mu' = (1−|S22|²)/…, in the first
   post script). It agrees with mu on "> 1" but is not the Edwards–Sinsky mu the specification names; the
   post prints mu = (1−|S11|²)/(|S22 − Δ·S11*| + |S12·S21|), and the tests read both.
5. **Mirror ratio low (9.76 × IREF at tt, 9.46 at ss) with R_B = 10·R_iso alone** (review_bias). Cause: X
   loses the base currents of Qref, Q1 and Q4 (21·IREF/β). Fix: R_Bc 2.2 kΩ in series with R_B; the ratio
   was then 9.82–10.08 over the corners.
6. **Netlist name clash**: XRB3 (an R_B unit) and XRb3 (R_b3) are one name to ngspice ("device already
   exists"). The R_B units are XRU1–XRU10.
7. **IREF-off operating point did not converge** (NaN in the HBT thermal limiter, X floats on leakage).
   Fix: `.nodeset` on Q3's emitter and the transient fallback switched off (`optran 1 1 1 0 0 0`), so an
   op that fails prints no figure and the bench fails rather than passing silently.
8. **Q4 saw 1.68 V and Q1 1.43 V with IREF off at 1.98 V, 85 °C** (review table S1; scratch run
   with the bleeds taken out). Fix: R_bl3 20 kΩ at Q3's emitter, R_bl2 92 kΩ at Q2's emitter: 1.34 V.
9. **ngspice `meas` on an `.sp` analysis crashed ngspice 45 (segmentation fault)** after `let` on S
   vectors. The sparams deck only writes the S-parameters (`wrdata`); scikit-rf computes the figures.
10. **A source resistor with `temp=16.85` gave 317 K of noise, not 290 K** (one resistor, ngspice 45, at
    27 °C and 85 °C alike), against the tool notes. The noise deck's source resistor is noiseless and the
    post adds the source's own 4kT0Rs: F = 1 + inoise²/(4kT0Rs).
11. **`$tname eq 'hot'` in a control `if`** is read as a vector name in ngspice 45 ("vector hot is not
    available"); the IREF-off loop compares the temperature number instead.
12. **A user function's parameter named `c` read 2.998e8** (p1db deck, `define vce5(a, b, c, d, e)`):
    ngspice 45 takes `c` and `e` as its constants (speed of light, Euler's number) inside a `define`.
    vce_max_v read 3e8 V at tt, so the parameters were renamed u1–u5.


## Wire loads, routes and the refit

Entries 13–18 come from giving the schematic its wire loads and routes. The refits were Nelder–Mead
runs of plain ngspice at the five corners with the corner headers that signoff writes; the figures in
them are those runs' worst over the corners. The values that stand were then run through
`signoff sim signoff/ouruwb.toml` (every bench, five corners).

13. **Oscillation near 4.4 GHz once the ground had a route** (sparams, tt, first cut with wire loads, ground
    and supply routes of 1 nH/mm: S11 +3.3 dB, mu −0.53). Cause: 0.1 nH between the core's ground and the
    ground that the ports and coils return to is common to the input and the output. C_byp held Q2's base
    to the core's ground, so the output current's bounce reached Q1's collector and came back through its
    Cbc. Fix: the routes were re-estimated with Grover's flat-strip formula (ground plane 10 pH, VCC strap
    60 pH, coil routes 30 pH). S11 still loses about 0.08 dB per pH of ground route, which is recorded.
14. **The on-core supply decoupling rang with the supply route** (5 pF MIM from VCC to VEE, with 60 pH and
    10 pH routes: flat_db 7.7–11.4 dB at tt). Fix: 4 Ω rppd in series (near √(L/C) of the loop). Flatness
    then rose by less than 0.1 dB against no decoupling at all.
15. **S11 −6.3 to −7.0 dB at every corner with wire loads, first-cut values** (stage run of all benches,
    five corners). Cause: 58–73 fF of MIM bottom plates on N1 (0.03 dB/fF), 16 fF on B1 and the ground
    route. Attempts, each a Nelder–Mead refit at the five corners:
    1. C1, Cext, L1, Le, Lp, R_L, R_d, balanced against S11, flatness, rejection, peak and mu: best
       S11 −7.29 dB with flatness 2.45 dB.
    2. C1's bottom plate moved from N1 to RFIN, where the 50 Ω source swamps it (on N1 it resonates with
       L1 near 15 GHz); Cext free from 1.5 pF; weighted to S11 alone: −7.46 dB.
    3. Structural variants, each refitted on S11: C_byp with an ideal quiet return (an upper bound of any
       ground fix) −8.15 dB; Q1 as 12 instances −7.37 dB; the sink at 16 instances −7.79 dB; Cext's plate
       on B1 −7.70 dB; Q1 at 13.3 × IREF −7.53 dB.
    4. Q2's base bypassed to Q1's emitter E1 instead of VEE, with a damped bypass to VEE above the band:
       in band Q1's collector follows its emitter, so Cbc's Miller shunt at B1 falls. Refitted: S11
       −9.37 dB worst, flatness 2.05 dB, mu 1.103, before C_byp's own bottom plate was modelled.
16. **mu −0.09 at 29.5 GHz (ff) once C_byp's bottom plate was modelled** (54 fF on B2 or on E1). Cause: the
    plate resonates with Le near 43 GHz, and Q2 in common base with an inductive base impedance shows
    negative resistance. A base resistor in Q2 restores mu but costs S11 about 2.3 dB per 10 Ω, because it
    sits in the bootstrap path.
17. **The first bootstrapped fit was fragile on the route estimates** (scratch runs, same cells): a 30 pH
    ground route gave mu 0.94 and flat_db 3.31 dB at ff, and a 120 pH VCC route flat_db 3.43 dB, because
    the 5 pF supply decoupling then resonated in band. A larger decoupling alone fixed flatness but
    lowered mu above 30 GHz to 0.71–0.83. Fix: a refit of thirteen values (the seven above, C_hf, R_hf,
    C_byp, a base stopper R_b2 in Q2's base, the decoupling and its series R) held to the targets at the
    nominal routes at five corners, and to S11 ≤ −8.6 dB, flatness ≤ 2.8 dB and mu ≥ 1.02 to 100 GHz with
    the ground route at 3×, the VCC route at 2× and the E1 route at 1.5× of their estimates, at tt, ss,
    ff and ff_slowrc, with NF ≤ 4.5 dB at ss. C_byp came down to 0.47 pF and the decoupling up to
    25.5 pF with 5.3 Ω. With every route variant, mu is 1.103 or more from 0.1 to 100 GHz.
18. **"The temperature limiting function received NaN" in some run logs since the routes went in.** The
    HBT model's self-heating limiter prints it when ngspice's first Newton attempt at the operating point
    diverges. ngspice then converges by gmin stepping, and each bench's bias check passes (Q1 within
    10 % of 10 × IREF), so the figures stand. It is recorded here so that the message is not mistaken
    for a failed run.

## The drawn core

19. **DRC: 16,416 Via2 shapes off the 5 nm grid** (first array, `make extract`). The via arrays were
    centred in their boxes without snapping. Fix: every via origin is snapped to 5 nm. Later, 144 Via4
    and 273 Via3 width and space errors came from a via stack laid over the VEE bus's own via array.
    Fix: stacks that meet the bus start above it.
20. **LVS: B2 shorted to VEE** (first full core). The divider's B2 strap on Metal3 ran across the last
    unit's foot, whose VEE via stack had a Metal3 pad. Fix: B2 leaves the divider below the feet.
21. **Every probe inside the core was missing on the extraction** (power at tt: "no such vector as
    'vceq1'"). signoff renames `xdut.x1.n` to `xdut.x1_n` only for an instance of the drawn cell in the
    deck itself, and the benches instantiated `lna`, which holds the core one level down. Fix: the decks
    instantiate `lna_core` as XDUT and the coils and routes as `lna_board`. A device probe such as
    `@q.xdut.xfol.xq3.qnpn13g2[ic]` is not renamed either, so the power bench prints the core's own VCC
    current (`ivcc_core_ma`: Q3, R_d and the divider) in place of Q3's current. The probed inner nets
    (C1, OUT, E3, ER and Q4a's emitter) are labelled in the layout, so the probes also hold under a layout
    fault, when LVS can't name them.
22. **mu 0.912 at ff on the first extraction, 0.828 after the E1 route was re-estimated** (sparams to
    100 GHz, minimum near 31 GHz at ff and ff_slowrc). Cause: E1's extracted capacitance (58.5 fF to VEE,
    24 fF to ER, against 40 fF estimated) resonates with Le and its route near 33 GHz. Above that E1 is
    capacitive, and Q1's input then shows negative resistance. Attempts, on the extraction at five
    corners:
    1. Less capacitance on E1: ER narrowed and moved 4 µm away, E1 on Metal4 with Metal3 only at the
       vias, and the VEE bus over E1 on TopMetal2 only. E1 to VEE fell from 58.5 to 52.6 fF (most of it
       is the HBTs' own emitter metal) and ER's share halved: mu 0.918.
    2. C_byp, C_hf and R_hf refitted over 18 combinations: mu reached 1.045 only with C_byp at 15 µm,
       which cost S11 (−8.04 dB) and flatness (2.97 dB).
    3. An RC snubber from E1 to VEE (50–200 fF with 15–50 Ω): mu 0.53–0.96, since it lowers the
       resonance further.
    4. Fix: a base stopper R_stop between Cext and B1 (rppd units in parallel), first 3.0 Ω and later
       3.5 Ω (entry 24). mu is 1.102 or more from 0.1 to 100 GHz at every corner, with its minimum back
       at 0.1 GHz. S11 improved by 0.5 to 1 dB, peak S21 fell by 0.4 dB and NF at ss rose by about
       0.3 dB. A 2 Ω rsil stopper gave mu 1.07 at ff, where rsil runs low, so rppd was kept.
23. **Wire resistance that the extraction leaves out, first pass** (`parasitics = "c"`, and Magic gives
    the wires to an npn13G2 no resistance). Found by reading the drawn core: Q4's 24 emitter resistors
    returned to VEE over a 0.6 µm Metal2 rail of about 29 Ω, and R_hf's VEE ran 225 µm of Metal2 (about
    33 Ω, which would double R_hf). Fixes: a 10 µm strip under Q4's resistors, and R_hf's VEE on Metal5
    to C_vb3's plate with a TopMetal2 trunk to the lower edge. E1's rail and the LP riser were lumped
    into their routes in cells/lna.sp, and Le became 50 pH smaller so that the emitter's total
    inductance stays 319 pH.
24. **Flatness 3.04 dB at the crossing of slow HBTs with fast passives, hot, 1.62 V** (`make crossings`
    on the first extraction, x_slowhbt_fastrc_hot; the upper band edge droops to 9.0 dB at 8.5 GHz
    against a 12.0 dB peak at 5 GHz). Attempts, each judged at the five corners and both slow-HBT,
    fast-passive crossings with the sparams deck on the extraction, worst flatness given (the scratch
    sweep read 2.90 dB where the bench read 3.04 dB):
    1. More peaking, Lp 2.8 and 3.0 nH: 3.39 and 3.86 dB, since the mid-band peak rises faster than
       the gain at 8.5 GHz.
    2. The load's resistors: R_d 165 Ω instead of 196 Ω, 3.20 dB; R_L 9.2 or 14.5 Ω instead of
       11.5 Ω, 2.93 and 2.87 dB.
    3. Less peaking, Lp 2.4 nH, with R_stop raised to 3.5 Ω to win back S11: 2.37 dB, S11 −8.81 dB,
       NF at ss about 5.04 dB.
    Fix: the third, then Lp 2.3 nH after the wiring rework of entry 25 had put flatness back to
    2.72 dB. The crossing is now a corner of its own in signoff/ouruwb.toml, so every row is held
    there in CI.
25. **The drawn core's cuts and straps were too small for their currents** (review of the drawn core,
    K1 to K4 and K6). Each Via1 to Via4 cut is 9 Ω, and the mirror's emitter resistors, R_stop and R_b2
    were joined by one or two cuts, the C1 rail from Q1's collectors to Q2's emitters was one 0.6 µm
    Metal2 line of 27 Ω, and the paths of Q2's and Q3's currents exceeded the kit's current limits up
    to 22 times (one Via1 for Q3's 9 mA collector). With these resistances put back by hand, NF at ss
    reached 6.1 to 7.2 dB and power at tt 28.9 mW. Fixes:
    - Cuts along every contact that carries current: R_E, Q4's emitter resistors, R_stop, R_b2, R_L.
    - C1 a 3 µm Metal2 rail (Metal3 too along Q1), Q2's emitter bars straight into it on Metal2, and
      Q2's collectors cut up at six places along each strip to Metal3 plates and a Metal3 strap.
    - Q3's emitter through Metal3 pads to Metal4 (to R_o and to a 5 µm E3 rail), its collector along
      the strip to a Metal3 plate and the VCC strap.
    - E1 on Metal4 and Metal5 (0.35 Ω with the pin's run). Qref's collectors now cross E1 on
      TopMetal1, and VB3 runs under the array on TopMetal2, to make room for it.
    - R_L 8 µm wide (same 11.5 Ω), for 6.4 mA of cuts.
    - R_E re-derived as 10 × (Le's R + E1 route's R) less ER's own wiring (about 0.75 Ω): 12.4 Ω.
26. **Collector-emitter capacitance of Q2 from its own collector cuts** (extraction after entry 25):
    OUT to C1 rose from 5.5 to 17.8 fF, because a Metal2 pad ran beside each emitter bar along the
    whole collector strip and the OUT strap abutted the C1 rail. Flatness rose 0.3 dB. Fix: six cuts
    spread along each strip instead of a full row, and the OUT strap 2.5 µm from C1: 11.1 fF.
27. **The model's first cut at C1 missed the amplifier by 2 dB at 8.5 GHz** (model bench, extracted,
    tt; 8 dB at 15 GHz). The input deck held C1 at AC ground and the load deck injected current into
    C1. The product of the blocks assumed that the input reaches OUT only through C1. Cause: Q2's
    base is bypassed to E1 (C_byp), so the input also drives Q2's base, and OUT swung 2.7 V per volt
    of EMF with C1 held. Fix: the cut is at OUT. The input two-port runs from the EMF to the cascode's
    current into a held OUT, and the load is the impedance at OUT. The product of the blocks then
    matches the amplifier within 0.02 dB in band, and the model's peak within 0.028 dB at every
    corner.
28. **A fitted pole in the right half-plane** (model bench on the schematic at tt: +535 GHz). The
    rational fit placed one far pole on the wrong side. It is harmless to the magnitude, but the
    pulse response would not be causal. Fix: such a pole is reflected into the left half-plane and
    the zeros are fitted again, as vector fitting does. The bench still fails a block whose fit misses
    its run by more than 0.1 dB in band.
29. **The first ringing figure measured the monocycle's own envelope** (model and `make transients`,
    tt: 15.1 and 15.5 dB). The envelope of the analytic signal of a Gaussian monocycle is only 29 dB
    down 150 ps after its peak, even through a flat amplifier, so it hid ringing of the same order.
    Fix: ringing is the highest |RFOUT| from 150 ps after the main peak on, in dB below that peak. A
    flat amplifier then reads more than 60 dB (`tests/test_model.py`), and the model and the
    extracted core both read 16.8 dB at tt.
30. **Two first choices of fault F2 could not be drawn** (fault trials on a copy, extracted, tt). C1
    drawn 2.77 µm square left RFIN's strap short of its bottom plate, so a plate floated and no
    operating point was found. R_d drawn 0.124 µm long was clamped by the PCell to 0.5 µm (79 Ω),
    which mismatches the schematic, and the model's peak only fell to 10.44 dB. Fix: F2 is R_o drawn
    5 µm wide where 50 µm was meant (about 40 Ω). The layout's connections follow its contacts, and
    the model's peak falls to 7.54 dB at x_slowhbt_fastrc_hot in `make check`, so model_peak_s21 fails.
31. **NF missed with the drawn wiring's resistance put back** (`wired` bench with the hand-written
    wiring of the present layout, `tests/cases/wired/wires_sample.json`): 5.94 dB at ss against 5.5 dB,
    where the C-only extraction reads 5.12 dB, and 6.37 dB with the kit's high-end sheet and cut values.
    Cause: the B1 feed from R_stop (4 Via2 cuts and a 0.6 µm Metal3 bar) adds 4.71 Ω and the 0.6 µm
    Metal2 rail with one Via1 cut a base adds 3.73 Ω more to Q1's bases, beside R_stop's 3.5 Ω. Fix: the
    core was rewired (entries 33, 34 and 36), and the layout script now records the wiring it draws.
32. **The wired bench found no current for one added resistor** (first run at ss: "no current printed
    for Rwire103"). ngspice's stdout and stderr went to one file, and a gmin-stepping note on stderr
    landed inside a buffered `print` line. Fix: the bench writes stderr to its own file and looks for
    errors in both.
33. **The first rewiring put 20 fF more on B1** (Magic extraction of the rewired core, capacitance from
    B1 to VEE, ER, BR and IREF: 72.7 fF against 52.7 fF). S11 at ff fell from −8.86 to −8.23 dB. Cause:
    B1's rail was a 2.6 µm stack of Metal3 to Metal5 over the whole Q1 column, and R_stop's strap was
    Metal3 and Metal4 over the Metal2 rails beside it. Fix: the rail on Metal4 and Metal5 only,
    2 µm wide, and the strap on Metal4 and Metal5: 60.5 fF, and S11 −8.54 dB at ff. A 3 µm rail
    was tried later and put back, because it added 5.6 fF for 0.18 Ω.
34. **The rewired core still missed NF with its wiring** (wired bench, ss: 5.57 dB, with 5.11 dB on the
    capacitance-only extraction). Setting one net's wiring to nearly zero at a time showed the C1
    rail costing 0.16 dB of NF and 0.38 dB of peak S21, and Q2's bases, E1 and B1 0.09–0.12 dB each.
    Cause: C1 ran on Metal2 and Metal3, 3 µm wide, and on Metal2 alone past Q1's rows (1.48 Ω), and
    each Q2 base went through a thin strip and a few cuts (2.4 Ω). Fix: C1 on Metal2 to Metal5 with
    Metal3 islands between Q2's OUT plates (0.60 Ω), Q2's base strips strapped on Metal2 (0.57 Ω),
    E1 on TopMetal1 too (0.39 to 0.17 Ω, with Qref's collectors moved to TopMetal2 where they cross),
    and R_b2's foot stacked to Metal5 along its length: 5.39 dB at ss.
35. **A Q1 collector strip over the kit's current limit under mismatch** (`make wiring`, ss, 10
    samples: 0.47 mA in the PCell's 0.44 µm Metal1 strip, 1.07 of 1 mA/µm). Fix: Metal1 doubled
    above the strip along the device, which joins the link to the C1 rail. The worst element over the
    same samples is then Q3's collector plate at 0.70.
36. **NF over mismatch at ss missed in 2 of 10 samples** (`make wiring` after entry 34: 5.53 and
    5.55 dB). The noise at RFOUT at 8.5 GHz, ss, came 25 % from Q2, 12 % from R_d, 4.8 % from R_hf and
    4.3 % from R_b2, against about 20 % from Q1 (a one-point .noise of the wired bench). R_d raised
    to about 230 Ω gave 5.25 dB but flatness 3.03 dB at ff_slowrc. A fifth R_stop unit (2.8 Ω)
    gave 5.30 dB but S11 −8.18 dB and mu 1.101 at ff. Fix: R_hf from 30 to 22.6 Ω. The wired NF is
    then 5.30 dB at ss, 5.17–5.45 dB over the 10 samples, mu above the band is unchanged to 100 GHz,
    and flatness falls at tt, ss, ss_cold and x_slowhbt_fastrc_hot and rises by 0.03–0.05 dB at ff
    and ff_slowrc (2.50 dB at most). 17 Ω was also tried: 5.26 dB, but mu at ff fell to 1.116.
37. **The recovery transient stopped with "Timestep too small" in one of Q4's npn13G2** (scratch
    copies of the `recovery` deck on the extracted core before the limiter, 0 dBm at 6 GHz). At ss it
    stopped with a step cap of 0.1 ns (trapezoidal or gear, abrupt or raised-cosine edges, and without
    the pads) and with the trapezoidal rule at 10.4 ps; at x_slowhbt_fastrc_hot gear alone stopped at
    10.4 ps. Cause: on the burst's negative peaks Cout pulls E3 down and Q4 is driven hard; with steps
    beyond about 1/32 of a cycle the Newton iteration there fails (`itl4=100` did not help). Fix:
    raised-cosine edges of 0.5 ns from a zero crossing, `.option method=gear reltol=1e-4`, and a
    short step (entry 38 sets it).
38. **recovery_ns did not converge in the time step, and the true figure missed 20 ns** (scratch
    copies of the `recovery` deck, 0 dBm at 6 GHz, before the limiter). At ss_cold (extracted) the
    figure read 5.60 ns at a 5.2 ps step, 8.44 ns at 1.3 ps, 15.22 ns at 0.65 ps, and at 0.33 ps
    the gain was not back by the record's end; reltol 1e-3 to 3e-6 at 5.2 ps gave 3.66 to 15.61 ns.
    A 90 ns record at 0.65 ps (extracted, ss_cold) showed the cause: during the burst Q1's mean
    current rises to 10 mA, its mean base current pumps B1 down by 34 mV through C_ext, and B1 then
    refills through R_iso (3 kohm) with a time constant near 13 ns (Q1 at 1.22 mA 0.75 ns after the
    burst, 2.39 mA at 8 ns, 3.64 mA at 28 ns, against 3.96 mA before). The coarser the step, the
    smaller the rectified base current it resolves; Q1 sits at VBC = +0.34 V at ss_cold, 1.62 V, so
    its base-collector junction joins in on every peak. On the cells at 0.65 ps it read 21.1 ns.
    Fix: R_iso and R_B's ten units cut from 3.0 kohm to 750 ohm (X to B1 within 13 mV), which
    shortens the refill fourfold at no cost in NF (4.72 to 4.71 dB at ss with 1.5 kohm, schematic),
    and the bench's step held to 0.625 ps. On the cells at ss_cold the step still moves the figure:
    with R_iso at 1.5 kohm 9.3, 12.2 and 14.8 ns at 1.3, 0.65 and 0.325 ps. The figure CI gives is
    therefore the 0.625 ps one, and the datasheet says so.
39. **The overdrive transient stopped with "Timestep too small"** (helper runs of the `overdrive`
    deck, before the limiter). Trapezoidal at 1/32 of the period failed at 5 of 6 corners at 3.5 GHz,
    0 dBm (extracted), in a Q4 or Q1 unit at 1.8 to 4.4 ns: OUT jumps from 0.47 to 2.33 V in 30 ps
    when Q1 cuts off and the saturating device then fails. `itl4=100` did not help; gear at 1/32 and
    1/64 failed at ss and x_slowhbt_fastrc_hot; reltol=1e-4 ran all 24 extracted points at 73 to
    163 s a point but failed on the cells at 1/64; trapezoidal at 1/64 failed on the cells at tt,
    6 GHz and ss, 3.5 GHz, and read the unclamped peaks up to 70 mV low. Fix: trapezoidal with the
    step held to 1/128 of the period, which ran all 24 points extracted and on the cells, with and
    without the limiter.
40. **A diode clamp from OUT to Q3's collector held nothing** (helper, cells, ff_slowrc, 0 dBm,
    3.5 GHz, where Q2 read 2.325 V). An npn13G2 Nx=5, diode-connected from OUT to Q3's collector, fed
    through 60 ohm with 5 pF to VEE: Q2 2.114 V, OUT 2.66 V, Q4 1.58 V. Cause: the collector sits
    I_Q3 x R below VCC, a PTAT drop of only 0.36 V at −40 °C, while the diode needs about 1.0 V at
    tens of mA there; a larger drop saturates Q3 at 85 °C. Even an ideal reference 0.55 V below VCC
    left Q2 at 1.928 V (ff_slowrc), with 3.3 to 7.9 mA of mean clamp current: Q2's peak comes on OUT's
    rising edge, while C1 is still low and C_byp pulls B2 down with E1's kick, so OUT would have to
    stay below VCC. Fix: the limiter, which shrinks Q1's pulses instead of catching OUT.
41. **The limiter's detector too soft, then too strong** (helper, cells, ff_slowrc). With 15 fF from
    OUT and an ideal bias, Q2 read 1.559 V; with 30 fF and R_k 18 kohm, 1.457 V but input P1dB fell
    1.48 dB: the detector's current is exponential in OUT's peak while B1's shift is linear in its
    mean. With 80 fF and R_k 18 kohm, Q2 1.36 V but P1dB −23.4 to −23.5 dBm at ff and ff_slowrc,
    below the limit once extracted. Fix: R_k 23.5 kohm, B2 at 8/9 of VCC instead of 6/7.
42. **The limiter took recovery past 20 ns** (cells, ss_cold and tt, 0.65 ps, R_iso 3 kohm and
    1.5 kohm): the gain was not back by the record's end, 25 ns after the burst, since the detector
    pulls B1 down by 0.27 V and B1 refills through R_iso. Fix: R_iso 750 ohm (entry 38), with the
    detector four times larger (Nx=4) and C_k 120 fF so that its pull on B1 keeps its strength: on
    the cells at ss_cold recovery then read 15.2 ns, and Q2 1.385 V at ff_slowrc, 0 dBm, 3.5 GHz.
43. **R_k taken from B1 broke Q1's mirror** (extracted, `make extract`, tt). Feeding K from B1 saved
    a route to the bias node X, but I_o's 10 uA then flowed through R_iso's 750 ohm: Q1 fell to
    8.24 x IREF and the bias check failed. Fix: R_k from X, brought up on Metal2 from the top of
    Qref's collector rail.
44. **The drawn limiter cost flatness** (extracted, `signoff sim` of the sparams bench, scratch copies).
    With Q_d and C_k drawn, flatness read 3.11 dB at ss and 3.17 dB at x_slowhbt_fastrc_hot, against
    2.37 and 2.55 dB with the fault no_limiter's patch applied (Q_d and C_k left out): the gain at
    8.5 GHz fell 0.91 dB at ss (9.73 to 8.82 dB) and 0.74 dB at x_slowhbt_fastrc_hot, while the cells
    showed none (1.78 to 1.55 dB at ss, schematic). Halving C_k and K's offset (C_k 60 fF, R_k
    11.7 kohm) moved it by 0.09 dB only. Cause not isolated; Q_d's collector-base capacitance, driven
    by K's swing, acts as a Miller load on B1 (an estimate, not a run). Fix: Lp from 2.3 to 2.0 nH,
    which lowers the mid-band peak: flatness worst 2.55 dB (ff_slowrc), peak S21 worst 10.13 dB
    (x_slowhbt_fastrc_hot), S11 worst −10.07 dB (ff), NF worst 5.31 dB (ss). 2.45 and 2.6 nH made
    it worse (3.63 and 4.08 dB at worst), 2.15 nH gave 2.68 dB.
45. **nf_wired missed at ss after the limiter** (`make check` of the tree with the limiter and
    Lp = 2.0 nH): 5.58 dB at ss, and above 5.5 dB at x_slowhbt_fastrc_hot too; NF without the
    wiring's resistance 5.31 dB at ss, against 5.12 dB with the pads alone. Cause: the limiter's
    loss of gain at 8.5 GHz (entry 44) lets the load's and the follower's noise count for more,
    and R_iso at 750 ohm adds its own (0.07 dB at ss on the cells). Fix: Le from 0.239 to 0.21 nH
    (scratch sweep, extracted, ss, x_slowhbt_fastrc_hot, ff, ff_slowrc): NF 5.13 dB at ss and
    x_slowhbt_fastrc_hot, flatness 2.52 dB at worst, S11 −9.49 dB at worst, mu unchanged. Le at
    0.27 nH gave 5.55 dB, L1 at 1.35 or 1.55 nH 5.31–5.33 dB.

## The group-delay equaliser

The stretch row gd_spread read 49.4–73.2 ps with the pads and the limiter (`make check` of 21efc7e).
Three attempts at a constant-resistance bridged-T all-pass between the follower and the RFOUT pad
are recorded below, as the plan reviewed in the review table (section 8) sized them. Each was run
on the extracted core at all six corners, with its coils off the core at Q = 10 and its two
capacitors as kit MIMs in `cells/board.sp` (`signoff sim signoff/ouruwb.toml sparams noise model
wired` on scratch copies). gd_spread is from the model fitted at the corner, like the row. The delay
each adds was computed beforehand for the section alone in 50 Ω with its pad coil and the pad
(nodal analysis, coils at Q = 10).

46. **The planned all-pass broke flatness through the output pad** (review finding G1; the plan's
    A1 and A2 without a pad coil). Flatness reached 3.11 dB at x_slowhbt_fastrc_hot with A1, and
    3.19 dB at ss and 3.31 dB at x_slowhbt_fastrc_hot with A2, against 2.08 and 2.19 dB before.
    Cause: the section ends on the pad and its ESD pair (about 84 fF), which reflect about 0.11 at
    8.5 GHz, and the section's phase turns that reflection against the follower's own (S22 about
    −3.5 dB). A cascade of the section after the amplifier's Touchstone file had predicted 2.32 and
    2.45 dB. Fix: a series coil L_o of R²·C_pad ≈ 0.21 nH (with its route) between the section and
    the pad, in every attempt below.
47. **Attempt 1, k = 0 (no shunt coil): gd_spread missed at ff and x_slowhbt_fastrc_hot.** C 0.6 pF,
    arms 0.75 nH, C_b 150 fF, L_o 0.21 nH; computed to add 38.4, 52.3 and 65.8 ps at 3.5, 6 and
    8.5 GHz (1.07 dB of loss at 8.5 GHz). The spread fell to 40.3 ps at ff and 42.7 ps at
    x_slowhbt_fastrc_hot, where the T's delay falls most, and ringing at ss fell to 13.0 dB, as the
    uncoupled section's own delay ripple shows in the pulse. Every binding row held.

    | corner | gd_spread (ps) | peak S21 (dB) | flatness (dB) | S11 (dB) | NF (dB) | NF wired (dB) | rejection (dB) | mu |
    |---|---|---|---|---|---|---|---|---|
    | tt | 30.1 | 11.59 | 2.02 | −10.37 | 3.95 | 4.19 | 13.37 | 1.115 |
    | ss | 22.5 | 10.83 | 2.21 | −10.68 | 5.2 | 5.46 | 11.84 | 1.108 |
    | ss_cold | 22.7 | 11.39 | 2.2 | −10.54 | 3.78 | 4.01 | 12.89 | 1.109 |
    | ff | 40.3 | 12.04 | 2.15 | −9.82 | 3.0 | 3.18 | 14.8 | 1.125 |
    | ff_slowrc | 21.4 | 13.4 | 2.78 | −10.57 | 2.84 | 3.03 | 13.8 | 1.108 |
    | x_slowhbt_fastrc_hot | 42.7 | 9.54 | 2.04 | −9.5 | 5.21 | 5.48 | 13.21 | 1.124 |

48. **Attempt 2, k = −0.2: gd_spread missed at ff and x_slowhbt_fastrc_hot.** C 0.5 pF, arms
    0.625 nH, shunt coil 0.156 nH, C_b 187 fF, L_o 0.21 nH; computed to add 33.9, 51.6 and 77.2 ps
    (1.34 dB of loss at 8.5 GHz). The plan had predicted 38.2 ps at worst from a cascade of the
    section after the amplifier's Touchstone file, and review finding G5 had shown 43.3 ps in place.
    The run read 41.7 ps at ff and 42.0 ps at x_slowhbt_fastrc_hot. NF with the wiring's resistance
    was 5.49 dB at x_slowhbt_fastrc_hot, 0.01 dB inside the row.

    | corner | gd_spread (ps) | peak S21 (dB) | flatness (dB) | S11 (dB) | NF (dB) | NF wired (dB) | rejection (dB) | mu |
    |---|---|---|---|---|---|---|---|---|
    | tt | 30.1 | 11.44 | 1.91 | −10.34 | 3.96 | 4.19 | 13.09 | 1.115 |
    | ss | 22.8 | 10.66 | 2.4 | −10.65 | 5.2 | 5.47 | 11.53 | 1.107 |
    | ss_cold | 22.8 | 11.17 | 2.17 | −10.5 | 3.79 | 4.01 | 12.54 | 1.108 |
    | ff | 41.7 | 11.98 | 1.96 | −9.8 | 2.99 | 3.17 | 14.61 | 1.124 |
    | ff_slowrc | 22.9 | 13.13 | 2.44 | −10.52 | 2.84 | 3.04 | 13.39 | 1.107 |
    | x_slowhbt_fastrc_hot | 42.0 | 9.55 | 2.56 | −9.49 | 5.22 | 5.49 | 13.1 | 1.123 |

49. **Attempt 3, k = −0.25: gd_spread met, nf_wired missed.** C 0.55 pF, arms 0.69 nH, shunt coil
    0.23 nH, C_b 229 fF, L_o 0.21 nH; computed to add 40.7, 71.2 and 97.4 ps (1.68 dB of loss at
    8.5 GHz). The spread was 26.3–33.7 ps at the six corners, but NF with the wiring's resistance
    read 5.52 dB at x_slowhbt_fastrc_hot and 5.50 dB at ss. Cause: NF is highest at 8.5 GHz at
    those corners, where the section loses most and the gain is lowest (review finding G3 had
    budgeted 0.08 dB for attempt 2). Fix: Le from 0.21 to 0.19 nH (NF 0.1 dB lower at both corners,
    S11 at x_slowhbt_fastrc_hot from −9.49 to −9.04 dB, spread up by 1–2 ps), with R_E re-derived
    for Le's lower series resistance (12.4 to 11.65 Ω), so Q1 stays at 10.18 × IREF at tt.

    | corner | gd_spread (ps) | peak S21 (dB) | flatness (dB) | S11 (dB) | NF (dB) | NF wired (dB) | rejection (dB) | mu |
    |---|---|---|---|---|---|---|---|---|
    | tt | 26.3 | 11.2 | 1.93 | −10.35 | 3.98 | 4.22 | 12.93 | 1.115 |
    | ss | 29.0 | 10.41 | 2.47 | −10.66 | 5.23 | 5.5 | 11.37 | 1.108 |
    | ss_cold | 30.6 | 10.91 | 2.27 | −10.51 | 3.81 | 4.03 | 12.37 | 1.109 |
    | ff | 31.2 | 11.73 | 1.85 | −9.8 | 3.0 | 3.18 | 14.45 | 1.124 |
    | ff_slowrc | 31.0 | 12.84 | 2.27 | −10.53 | 2.86 | 3.05 | 13.19 | 1.108 |
    | x_slowhbt_fastrc_hot | 33.7 | 9.33 | 2.44 | −9.49 | 5.26 | 5.52 | 12.95 | 1.124 |

50. **The capacitors' routes into the core cost flatness** (attempt 3 with Le 0.19 nH and the
    capacitors placed where the core holds them, transistors only). With C_b reached through 50 pH
    on each side and C returned through the core's VEE, flatness read 3.08 dB at
    x_slowhbt_fastrc_hot and 2.95 dB at ss; with C_b directly across the arms it read 2.72 dB, and
    with C returned to the ground plane but C_b routed 2.88 dB. Cause: the shunt leg's current
    returns through the core's 10 pH ground, which C_byp and Q1's emitter share (review finding G2),
    and the bridge's route inductance adds to C_b. Fix: C returns on a pin of its own (EQG) to the
    plane, the shunt coil is the leg's 0.23 nH less its two routes, and C_b is 10 % under the
    formula: 2.81 dB at worst (ss), spread 35.7 ps at worst.
51. **Drawn and extracted, flatness at ss was 2.91 dB** (extracted, `signoff sim` of sparams, noise,
    model and wired at six corners on the drawn core with Lp 2.0 nH). The extraction's plates and
    straps took 0.1 dB more than the placement in the cells. The thinnest margins were then 0.09 dB
    of flatness at ss and 0.46 dB of peak S21 with the wiring's resistance at x_slowhbt_fastrc_hot.
    Fix: Lp from 2.0 to 1.95 nH, which lowers the mid-band peak against the section's loss at
    8.5 GHz: flatness 2.73 dB at worst (ss), peak S21 with the wiring's resistance 9.29 dB at worst.
    Lp at 1.9 nH gave 2.55 dB and 9.12 dB; C_b at the full formula gave 2.86 dB.
52. **The 200-sample mismatch record stopped at the bias check** (`make mismatch` on a copy of the
    tree of 8ffb77a, extracted, tt). 5 of 200 fixed-seed samples put Q1 outside 10 % of 10 × IREF,
    where the sparams bench declares the operating point failed, so the record could not be made.
    Over the 200 samples ic1_ratio was 9.11 to 11.45 (sigma 0.41), against 9.43 to 10.74 (sigma
    0.29) in the last record, made on the rewired core before the pads and the limiter. The same run
    on the circuit before the equaliser (f119fc5) stopped 6 of 200 (9.19 to 11.5, sigma 0.42), so
    the wider spread came with the pads and limiter change, not with the equaliser or R_E. Cause not
    isolated then (review finding U3 found it: the mirror's base-current degeneration). Fixed by
    sixteen Qref units (entry 62), after which 200 of 200 samples pass. CI's 20 samples all passed the
    check.
53. **NF with the wiring's resistance missed over mismatch at ss** (`make wiring` on a copy of the
    tree of 8ffb77a, extracted, 10 fixed-seed samples). NF read 5.33 to 5.57 dB, and 4 of 10
    samples were over 5.5 dB; the nominal ss figure is 5.39 dB. The same run on the circuit before
    the equaliser (f119fc5) read 5.25 to 5.51 dB with 2 of 10 over, and the record before the pads
    and the limiter 5.17 to 5.45 dB. Cause: the equaliser's loss at 8.5 GHz (about 1.5 dB) adds about
    0.04 dB to an NF that the pads and the limiter had already brought within 0.1 dB of the row, and
    the mirror's spread (entry 52) moves Q1's current by about 4 % a sigma. Trials with Le and R_E
    re-derived (sparams, noise, wired and model at six corners, the wired bench over 10 samples at
    ss, and sparams with 25 and 50 fF more at RFIN): Le 0.18 nH gave 5.28 to 5.52 dB over the
    samples (2 over) and S11 −8.79 dB at worst, −8.28 dB with 25 fF more; Le 0.17 nH gave 5.24 to
    5.48 dB (all met) and S11 −8.55 dB at worst, −8.06 dB with 25 fF more and −7.61 dB with 50 fF,
    with gd_spread 35.1 ps at worst. Not taken: it moves the margin from NF over mismatch to S11
    over the pad's tolerance. Open in `signoff/pending` (nf_wired_mismatch).
54. **Strong echoes put Q2 over 1.5 V from the first cycle, and moving the detector to C1 lost the
    settled tone (attempt 1 of 3).** The locked rows vce_overdrive (a 0.2 ns-edged tone read over the
    whole record) and vce_pulse (a train of four 6 GHz monocycles) missed at −10 and 0 dBm: on the
    extraction of the circuit of 1421681, pulses gave Q2 1.835, 1.696, 1.897, 1.959, 2.015 and 1.66 V at
    0 dBm (tt, ss, ss_cold, ff, ff_slowrc, x_slowhbt_fastrc_hot) and 1.338 to 1.639 V at −10 dBm, and the
    tone 1.638 to 1.955 V at 0 dBm and up to 1.664 V at −10 dBm (`signoff sim` of pulse and overdrive at
    the six corners on a copy of that tree with the new benches). Cause: when Q1 cuts off, Lp's current
    (5 mA) throws OUT about I × R_d ≈ 1 V over VCC within a cycle, and the detector only pulls B1 down
    over nanoseconds. Attempt: the detector's collector moved from B1 to C1, so that on OUT's rise it
    pulls C1 and Q2 conducts Lp's current to VEE (schematic, with pads, ESD and coils; every corner in
    the order above): pulses at 0 dBm 1.599, 1.523, 1.648, 1.629, 1.686, 1.506 V, at −10 dBm 1.325,
    1.204, 1.375, 1.402, 1.416, 1.195 V; the tone at 0 dBm 1.998, 1.948, 2.177, 1.898, 1.986, 1.866 V.
    The tone got worse: with nothing left on B1, Q1's mean current under a held tone rises, and at
    ss_cold the peak climbs through the record to 2.177 V at 43.8 ns (review finding V1). Two variants
    of the same attempt: the detector at Nx=8 (1.708 V at ff_slowrc, no better) and an npn13G2 diode
    from OUT to VCC (1.682 V; it never conducts below VCC + Vbe). Not taken.
55. **C1 lifted with B2 met 0 dBm pulses but not the held tone, and cost NF (attempt 2 of 3).**
    Q2 stands OUT − C1, and C1 sits a Vbe below B2; the divider put B2 at 8/9 VCC. With the detector on
    C1 (entry 54), B2 at 0.941, 0.970 and 0.988 VCC (R1 at 2, 4 and 10 µm width) gave pulses at 0 dBm of
    1.601, 1.528 and 1.41 V at ff_slowrc (schematic). At 0.988 VCC, every corner: pulses at 0 dBm
    1.334, 1.289, 1.417, 1.329, 1.41, 1.254 V, met, and at −10 dBm 1.119 to 1.271 V; the tone at 0 dBm
    1.492, 1.437, 1.615, 1.527, 1.604, 1.391 V, still missed, its peak at ss_cold settled (46 ns), with
    no pull-down on B1; flatness at ff_slowrc rose from 2.37 to 2.85 dB (schematic). R1 of 127 Ω feeding
    B2 from VCC (the divider's eight units removed, attempt 3's h) gave NF at 8.5 GHz 4.85 dB against
    4.78 dB at x_slowhbt_fastrc_hot (schematic), and with R_d at 174 or 158 Ω to win back flatness 4.93
    and 5.00 dB: nf_wired had 0.07 dB of margin there, so none was taken.
56. **Two detectors, one fast on C1 and one slow on B1 (attempt 3 of 3, taken): 0 dBm still out of
    reach.** The slow detector keeps a held tone's bias down (entry 54); the fast one on C1 gives Lp's
    current a path. Sharing K (schematic, ff_slowrc, ss_cold, ff, 0 dBm pulses): four units on each,
    1.613, 1.605, 1.562 V (a strong pull on B1 cuts Q1 off harder and adds flyback); two on B1 and eight
    on C1, 1.52, 1.511, 1.428 V, the tone 1.621, 1.622, 1.55 V; one and sixteen, the transient stopped
    ("timestep too small" at 3.2 to 6.6 ns, in Q1 or Q2) at every corner run, not analysed further and
    taken as a sign of the loop OUT, C_k, K, C1, Q2 that review finding V5 names; one and eight with B2 at 0.988 VCC, pulses 1.362, 1.3, 1.463,
    1.361, 1.454, 1.272 V at every corner and the tone 1.506, 1.453, 1.61, 1.536, 1.615, 1.405 V.
    B2 fed by R1 alone at 1.27 kΩ (B2 = VCC − Q2's base current × R1) kept NF (4.70 dB at
    x_slowhbt_fastrc_hot, schematic), but then only C_byp and C_hf hold B2 against Q2's base current
    on a strong echo: pulses at 0 dBm 1.467, 1.398, 1.538, 1.503, 1.564, 1.38 V, the tone 1.612 to 1.767 V. Holding
    B2 at high frequency instead: 1 pF from B2 to VCC moved the response's peak to 10.5 GHz (flatness
    4.14 dB at ff_slowrc); 1 pF with about 25 Ω in series gave NF 4.46 dB but flatness 3.41 dB, and with
    R_d at 158 Ω 2.75 dB and pulses 1.527 V (ff_slowrc); with R1 at 127 Ω as well 1.479 and 1.492 V
    (ff_slowrc, ss_cold) and flatness at ss 2.19 dB against 1.77 dB, which the extraction had already
    brought to its limit (entry 57). K's offset at 12.3 kΩ, with Q_f at 8 or 10 units: 1.548 and
    1.541 V (ff_slowrc). Taken: one unit on B1, six on C1 (eight were 13 fF on OUT against the 10 fF
    budget; six with C_k at 97 fF are 7.2 fF), R_k 17.6 kΩ, B2 from R1 alone. On the extraction, with Lp
    and R_E of entries 57 and 58 (`make check`): pulses at 0 dBm 1.458, 1.407, 1.533, 1.483, 1.504,
    1.393 V, at −10 dBm 1.107 to 1.282 V; the tone at 0 dBm 1.592, 1.558, 1.652, 1.602, 1.604,
    1.537 V, at −10 dBm 1.128 to 1.315 V. The 0 dBm rows stand pending with these figures; the datasheet rates tones and
    pulses to −10 dBm.
57. **Flatness at ss reached 3.04 dB on the extraction with B2 at VCC.** Run: `signoff sim` of sparams,
    noise and wired at six corners on the drawn core of entry 56 (eight Q_f units, Lp 1.95 nH). B2 at
    VCC leaves Q2 more headroom at 1.62 V, so the mid-band peak at ss rose by 0.46 dB (11.16 dB) while
    the band's edges did not; the schematic had shown 1.77 dB there, the extraction adds about 1.3 dB at
    ss. R_d at 174 Ω made it worse (3.15 dB) and cost NF (nf_wired 5.47 dB at x_slowhbt_fastrc_hot).
    Fix: Lp from 1.95 to 1.9 nH, which lowers the mid-band peak (entry 51): flatness 2.84 dB at worst
    (ss), nf_wired 5.39 dB, peak S21 with the wiring's resistance 9.52 dB at x_slowhbt_fastrc_hot.
    1.85 nH gave 2.83 dB (ff_slowrc) and 9.34 dB. The IREF-off case then put 1.43 V on Q1 (C1 a
    weak Vbe below B2 at VCC): the bleed from C1 went from 92 to 9.2 kΩ, 1.36 V.
58. **Two of CI's 20 mismatch samples stopped at the sparams bench's bias check** (`make check` of the
    circuit of entries 56 and 57, extracted, tt: samples 13 and another at 11.24 and 11.04 × IREF,
    against the bench's 10 %). The redraw changed the devices, so the fixed seeds drew other
    samples; the spread is the mirror's (review finding U3, sigma 0.41 in entry 52), and the mirror
    sat at 10.22 × IREF at tt, above its target. Fix: R_E from 11.65 to 9.6 Ω, which centres Q1 at
    9.97 × IREF at tt. 10.2 Ω (10.04 ×) still left sample 13 at the check; that trial was run on
    CI's own 20 samples, so the 200-sample run stands as the record: `signoff sim
    signoff/ouruwb.toml sparams --corner tt --samples 200` on a copy of the tree with 9.6 Ω gave
    ic1_ratio 9.10 to 11.06 (mean 10.04, sigma 0.40), with 1 of 200 stopping at the check (5 of 200
    in entry 52). U3's fix, more Qref units or degeneration, was built later (entry 62).
59. **`make sparams` without the kit stopped in a Python traceback** (a new user's run with
    `PDK_ROOT=/tmp/nokit`, and so with any PDK_ROOT that holds no IHP SG13G2 kit): `No module named
    'sg13g2_pycell_lib'` from `layout/lna_core.py`, which the `gds` target runs first. Cause: only
    `.ci/run` looked for the kit; make and the layout script took PDK_ROOT on trust. Fix: the
    Makefile's `kit` target, a prerequisite of `gds` (and so of every bench, sweep and sign-off
    target) and of `equaliser`, looks for the kit's ngspice models and PCells and stops with one line
    naming PDK_ROOT and `$PDK_ROOT/ihp-sg13g2` before the venv or the GDS is touched; the layout script
    makes the same check before it imports the PCell library. `tests/test_kit.py` shows both.
60. **NF with the wiring had 0.07–0.11 dB of margin, and about 3 dB of the 5.1 dB was lost after the
    input network** (review finding U2). The breakdown by element (`make noise_breakdown`: the noise
    bench at ss, 8.5 GHz, each generator's share; extracted, circuit of d1d4c92, NF 5.086 dB) puts Q2
    first (0.82 dB), then Q1 (0.78 dB), R_d (0.32 dB), Q3 (0.15 dB), R_stop (0.15 dB), R_b2 (0.13 dB),
    R_hf (0.12 dB) and R_iso (0.11 dB); the cost of an element is NF less NF without its noise. Q2's
    share is its base network's noise (its own base resistance, R_b2, R_hf) carried into E1 through
    C_byp, where Le turns it into a voltage in Q1's loop, and its collector noise into C1's 166 fF of
    wiring (a 163 fF stand-in on C1 raised NF at ss by 0.33 dB on the cells). Attempts, screened on the
    cells (schematic, ss / x_slowhbt_fastrc_hot / ff_slowrc, NF at 8.5 GHz, base 4.67 / 4.71 dB, flatness
    at ff_slowrc 2.70 dB):
    - B2 bypassed to VEE instead of E1 (C_byp's top plate on VEE): NF 4.17 / 4.38 dB and 1.2–1.8 dB more
      gain, but flatness 3.62 dB at ff_slowrc and S11 −9.22 dB at x_slowhbt_fastrc_hot (−11.52 before):
      Q1's collector no longer follows its emitter, so Cbc's Miller load at B1 returns. With R_d at
      150 Ω to take the gain back, NF 4.22 / 4.45 dB and flatness 2.97 dB; with Lp at 1.7 nH as well,
      3.12 dB. Missed on flatness; the input T and the load would have to be refitted for the new B1
      load, and input P1dB falls with the gain. Not taken.
    - R_d 196 → 250 Ω: NF 4.56 / 4.57 dB, peak S21 +0.69 dB at x_slowhbt_fastrc_hot, flatness 3.15 dB at
      ff_slowrc. Missed on flatness.
    - Q2 as four units: NF −0.07 dB, flatness at ss +0.12 dB; as two: NF +0.13 dB. Not taken.
    - Q_d's collector on VCC (the detector's Cbc path from OUT to B1 of U2): +0.06 dB of gain and no
      change in NF with one Q_d unit, against 0.33 dB with the four units of the review's run; left as is.
    - R_hf 22 → 11 Ω: NF 4.55 / 4.61 dB, flatness 2.78 dB; R_b2 2.9 → 1.45 Ω as well: 4.47 / 4.54 dB
      (R_b2 is drawn 69 µm long beside the array and has no room to double). C_hf 0.32 → 0.49 pF with
      R_hf 11 Ω: 4.44 / 4.47 dB and peak S21 +0.28 dB at x_slowhbt_fastrc_hot, flatness 2.80 dB, which L1
      at 1.55 nH (lifting 3.5 GHz, the flatness edge at the fast corners) brought to 2.51 dB.
    On the extraction (`signoff sim` of sparams, noise and wired at six corners on a copy of the tree):
    C_hf 0.49 pF, R_hf 14 Ω (16 µm, the room beside R_b2), L1 1.55 nH and Lin 0.36 nH gave nf_wired
    5.26 dB at ss and x_slowhbt_fastrc_hot, but S11 −9.04 dB at ff, so −8.5 dB with 25 fF more at RFIN
    was out of reach; Lin 0.42 nH: S11 −9.58 dB at ff; L1 1.5 nH with it: flatness 2.87 dB at ff_slowrc
    (missed). Taken: C_hf 0.49 pF, R_hf 14 Ω, L1 1.55 nH, Lin 0.42 nH, with R_d at 211 Ω and the
    all-pass C of entry 61; the breakdown on that circuit is in the design review's table (U2).
61. **Flatness crossed 3 dB with the all-pass shunt C 10 % high** (review finding U4). The sparams
    bench with C 10 % under and over (`--at c_allpass=-0.1,0,0.1`, extracted, six corners, circuit of
    entry 60 with C at 0.55 pF): 3.04 dB at ss and 3.00 dB at ff_slowrc at +10 %. C lifts the gain near
    6 GHz and not at the band's edges (ss loses 8.5 GHz, ff_slowrc 3.5 GHz), so centring means a
    smaller C. Attempts: C 0.52 pF (18.6 µm) with R_d 196 Ω: 2.79 dB (ss), 2.86 dB (ff_slowrc) at +10 %,
    2.71 dB (x_slowhbt_fastrc_hot) at −10 %, but peak S21 9.81 dB at x_slowhbt_fastrc_hot, about 9.5 dB
    with the wiring (missed the 9.5 dB budget by a hair); the same C with R_d 211 Ω: 3.05 dB at
    ff_slowrc at +10 % (missed). Taken: C 0.50 pF (18.3 µm) with R_d 211 Ω: at most 2.96 dB
    (ff_slowrc, +10 %) and 2.76 dB (x_slowhbt_fastrc_hot, −10 %), 2.60 dB at nominal C; peak S21 9.99 dB
    at x_slowhbt_fastrc_hot, 9.72 dB with the wiring. The stretch row gd_spread paid for the smaller C: 39.0 ps at
    ss_cold against 33.8 ps (`make check`, model), still under its 40 ps. C_b from 0.21 to 0.23 pF
    (12.3 µm) brought it to 37.4 ps but flatness at x_slowhbt_fastrc_hot to 2.51 dB, and 3.17 dB with C
    10 % low (missed); C_b at 0.19 pF made it 41.5 ps. C_b stays at 0.21 pF.
62. **The mirror's spread stopped 1 of 200 mismatch samples at the bias check** (review finding U3;
    entry 58). The kit draws each npn13G2 instance's area with 10 % sigma whatever its Nx, so four
    Nx=4 Qref units carried twice the spread of Q1's sixteen. On the cells, 200 fixed-seed samples of
    the sparams bench at tt (`signoff sim signoff/ouruwb.toml sparams --corner tt --samples 200
    --schematic`, a copy of the tree): eight Nx=2 units, ic1_ratio 8.99 to 10.95 (sigma 0.32), one
    sample stopping at the check (missed); sixteen Nx=1 units, 9.18 to 10.85 (sigma 0.268), none
    stopping. Taken: sixteen Nx=1 units, four in each of Qref's rows of the array, at 5.6 µm pitch
    with their substrate rings overlapping (DRC and LVS clean). R_E and the ratio to Q1 stay as they
    were; the spread's other half is Q1's own, which a ballast in each unit would cut only at a cost
    in NF (8 Ω per unit degenerates 9 %).
63. **A pause of the p1db transient at a time moved its record** (scratch decks in build/, ngspice 45,
    while shortening the bench: `stop when time > 3n`, then `resume`). Cause: a stop on time is a
    breakpoint; ngspice lands a point on it and restarts from a tenth of the maximum step, so every
    later point moves and linearize interpolates other points (1.6 mV in 0.4 V on an RC-diode test
    circuit). Fix: pause by the step count (`stop after N`), which left that circuit's record
    unchanged to the last bit. On the extracted core (tt) pauses at 5, 30 and 60 ns still moved the
    record by up to 0.5 µV, gone within a few ns (the gains by under 1e-9 dB); the deck now pauses
    first after step 3, and the first 90 ns are identical to the unpaused run's at every corner
    (doc/transients.md, section 5).
64. **The p1db deck with stop_db=99 restarted its transient without end** (tt, extracted). Cause: the
    loop waited for a time past the last step's end, summed in the loop a rounding above the stop
    time that the `tran` line was given as text, and `resume` on a finished run starts a new one.
    Fix: the last resume sets no pause and is the last; a resume that brings no progress ends the
    loop with an Error line, which fails the run. The loop's vectors are made in the constant plot,
    since after `op` a `let` puts them in the op plot, which the transient's plot does not see.
