# Design failures met, with cause and fix

Each entry: what failed, where it was seen (run), why, and what changed. Figures are schematic.

1. **S11 −6.0 to −6.7 dB in the upper band with the plan's first cut** (scratch harness, four corners:
   C1 0.87 pF, L1 2 nH, Cext 2.4 pF, Le 0.35 nH, Lp 1.6 nH, R_L 9 Ω, R_d 100 Ω). Cause: the real part at B1
   is 26–32 Ω, not 2π·fT·Le ≈ 70 Ω (Cbc's Miller shunt, DR1), and C2 = Cext in series with Cbe was too
   small. Fix: C1, L1, Cext, Le, Lp, R_L and R_d fitted together in ngspice at all four corners (Nelder–Mead
   on S11, flatness, rejection, peak gain and NF): C1 1.49 pF, Cext 5.4 pF, L1 1.53 nH, Le 0.3 nH,
   Lp 2.5 nH, R_L 4.0 Ω, R_d 118 Ω. s11_max_db is now −9.68 dB at worst (ff).
2. **The plan's R_L ≈ 8–10 Ω and R_d ≈ 100 Ω left S11 and flatness short together.** The fit moved R_L to
   4 Ω (the smallest rsil it was allowed) and let Lp rise to 2.5 nH (its bound); a free fit went to a
   20 dB, 6 GHz tank (Lp 4 nH), which was not taken: it would trade P1dB and corner spread for gain.
3. **mu = 1.00 at 0.1 GHz** (first harness). Cause: with Cout alone the output is open at 0.1 GHz,
   |S22| → 1. Fix: the 1 kΩ rppd bleed at RFOUT (DR4); mu_min is now ≥ 1.104 at every corner.
4. **The stability factor was first computed in the source plane** (mu' = (1−|S22|²)/…, in the first
   post script). It agrees with mu on "> 1" but is not the Edwards–Sinsky mu the specification names; the
   post now prints mu = (1−|S11|²)/(|S22 − Δ·S11*| + |S12·S21|), and the tests read both.
5. **Mirror ratio low (9.76 × IREF at tt, 9.46 at ss) with R_B = 10·R_iso alone** (review_bias). Cause: X
   loses the base currents of Qref, Q1 and Q4 (21·IREF/β). Fix: R_Bc 2.2 kΩ in series with R_B; the ratio
   is now 9.82–10.08 over the corners.
6. **Netlist name clash**: XRB3 (an R_B unit) and XRb3 (R_b3) are one name to ngspice ("device already
   exists"). The R_B units are XRU1–XRU10.
7. **IREF-off operating point did not converge** (NaN in the HBT thermal limiter, X floats on leakage).
   Fix: `.nodeset` on Q3's emitter and the transient fallback switched off (`optran 1 1 1 0 0 0`), so an
   op that fails prints no figure and the bench fails rather than passing silently.
8. **Q4 saw 1.68 V and Q1 1.43 V with IREF off at 1.98 V, 85 °C** (second review, case 1; scratch run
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
    vce_max_v read 3e8 V at tt; the parameters are now u1–u5.
