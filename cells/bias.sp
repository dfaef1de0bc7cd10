* bias: PTAT reference mirrored to the input base (Q1) and to the follower's sink (Q4)
* ouruwb architecture, Blocks table; design review DR6 (>= 4 Qref instances), DR7 (R_E)
*
* IREF  reference in, node X = Qref's collector: 0.50 mA*T/300.15 K +-5 % (PTAT, from VCC),
*       0.39 < 0.50 < 0.60 mA over -40..85 C; 0.777 < 0.783 < 0.850 V over the four corners
* B1    base of Q1 (16 x npn13G2 Nx=10, emitter to GND through Le): bias out through R_iso; also the
*       T's RF output node; 0.715 < 0.764 < 0.834 V
* VB3   base of Q4 (follower's sink, 16 x npn13G2 Nx=10, 18 ohm each): bias out; 0.716 < 0.764 < 0.834 V
* GND   ground, also the substrate of every device
*
* Sizing record (first cut)
*   ratio = 10: Q1 is 16 x Nx=10 = 160 Nx units, Qref 4 x Nx=4 = 16 units, at equal density
*           (0.031 mA per Nx unit at tt); Q4 is 160 units too, so I(Q1) = I(Q4) = 10*IREF = 5.0 mA.
*   R_E   = ratio * R(Q1's emitter return) = 10 * 1.13 ohm (Le = 0.3 nH coil, R = omega*L/10 at
*           6 GHz) = 11.3 ohm. Redo when Le moves: R_E = 10 * (2*pi*6e9*Le/10 + E1 return's extracted R).
*           The devices' own re already scale by 10 (re ~ 1/Nx). rppd's +-10 % here against the coil's
*           fixed R moves I(Q1) by -+1.2 % (ff, ss_cold).
*   R_iso = 3.0 kohm: B1's RF shunt (3k || ~40 ohm: < 0.1 dB NF) against settling (R_iso*C(B1)) and
*           the base drop (19 mV at tt).
*   R_b3  = R_iso: Q4 takes Q1's base current, so VB3 drops as B1 does.
*   R_B   = 10*R_iso + R_Bc. 10*R_iso: Qref's base drop equals Q1's (base currents in ratio 10), so the
*           drops cancel. R_Bc = 2.2 kohm also gives back the base currents that X loses to Qref, Q1
*           and Q4 (21*IREF/beta: 2.7 % at tt, 5 % at ss): lowering Qref's base by (IREF/beta)*R_Bc
*           raises Q1 by x = (IREF*R_Bc/beta)/(Vt + I1*R1 + I1*R_iso/beta); x = 21/beta needs
*           R_Bc = 21*(Vt + I1*R1)/IREF + 210*R_iso/beta = 1.40k + 0.80k at tt (Vt/IREF is constant
*           for a PTAT IREF; the beta term is not: ratio 9.80 at ss, beta ~ 420, 10.09 at ss_cold).
*           R_B is ten R_iso units in series, so the 10:1 holds with the contact heads included.
*   C_B   = 0.1 pF across R_B: X-Qref's loop has a pole at R_B*C(Qref base); without C_B, X's
*           impedance peaks +4.2 dB at 190 MHz (ff), with it +0.8 dB.
*   C_dec = 5 pF at X: X is an AC ground (5 ohm at 6 GHz), so R_iso is a plain shunt at B1, and
*           Qref's and IREF's noise is filtered twice (C_dec, then R_iso with B1's capacitance).
*   C_vb3 = 2 pF at VB3: Q4's base at AC ground, so Q4's Cbc does not feed E3 back to VB3 and R_b3's
*           noise is shunted above 30 MHz.
*   Bias check (benches/review_bias.sp): I(Q1)/IREF = 9.99 tt, 9.80 ss, 10.09 ss_cold, 9.92 ff;
*           I(Q4)/IREF 9.76..10.1. Qref VCE 0.77..0.84 V; Q1's VCE is the cascode's (0.7 V in the
*           deck). IREF's source sees VCC - X >= 0.77 V (ss_cold). No device here near 1.5 V.
*
.subckt bias IREF B1 VB3 GND
* Qref: diode reference, 4 separate instances (mismatch 10 %/sqrt(4) = 5 %, DR6)
XQRa  IREF BR ER GND npn13G2 Nx=4            $ Qref 1 of 4: 4 Nx units, Q1's density (0.031 mA/unit)
XQRb  IREF BR ER GND npn13G2 Nx=4            $ Qref 2 of 4
XQRc  IREF BR ER GND npn13G2 Nx=4            $ Qref 3 of 4
XQRd  IREF BR ER GND npn13G2 Nx=4            $ Qref 4 of 4
XRE   ER GND GND rppd w=20u l=0.60u          $ R_E 11.3 ohm = 10 * Le's 1.13 ohm (DR7); 5.7 mV drop
* R_B: ten R_iso units in series (the ratio holds with the heads) plus the base-current correction R_Bc
XRU1  IREF RB1 GND rppd w=1u l=11.4u         $ R_B unit 1 of 10, each = R_iso (3.0 kohm)
XRU2  RB1 RB2 GND rppd w=1u l=11.4u          $ R_B unit 2
XRU3  RB2 RB3 GND rppd w=1u l=11.4u          $ R_B unit 3
XRU4  RB3 RB4 GND rppd w=1u l=11.4u          $ R_B unit 4
XRU5  RB4 RB5 GND rppd w=1u l=11.4u          $ R_B unit 5
XRU6  RB5 RB6 GND rppd w=1u l=11.4u          $ R_B unit 6
XRU7  RB6 RB7 GND rppd w=1u l=11.4u          $ R_B unit 7
XRU8  RB7 RB8 GND rppd w=1u l=11.4u          $ R_B unit 8
XRU9  RB8 RB9 GND rppd w=1u l=11.4u          $ R_B unit 9
XRU10 RB9 RBC GND rppd w=1u l=11.4u          $ R_B unit 10
XRBc  RBC BR GND rppd w=1u l=8.24u           $ R_Bc 2.2 kohm: returns X's base-current loss (header)
XCB   IREF BR cap_cmim w=8u l=8u             $ C_B 0.1 pF across R_B: damps the X-Qref loop (header)
* outputs
XRiso IREF B1 GND rppd w=1u l=11.4u          $ R_iso 3.0 kohm: isolates B1 (RF) from X
XRb3  IREF VB3 GND rppd w=1u l=11.4u         $ R_b3 = R_iso: Q4's base current equals Q1's
XCdec IREF GND cap_cmim w=57.7u l=57.7u      $ C_dec 5 pF: X at AC ground
XCvb3 VB3 GND cap_cmim w=36.5u l=36.5u       $ C_vb3 2 pF: Q4's base at AC ground
.ends bias
