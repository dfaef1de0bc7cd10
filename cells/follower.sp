* follower: emitter follower Q3 with a mirrored PTAT sink Q4, AC-coupled into 50 ohm
* ouruwb architecture, Blocks table; design review DR4 (stability), DR5 (mirrored sink)
*
* OUT    Q3's base = cascode output, VCC - 30 mV (load R_L + Lp from VCC): 1.59 < 1.77 < 1.95 V;
*        VCC with IREF off
* VB3    Q4's base, from bias (R_b3, 2 pF there): 0.716 < 0.764 < 0.834 V
* RFOUT  RF output into the 50 ohm load, 0 V DC (Cout)
* VCC    supply, 1.62 < 1.80 < 1.98 V
* GND    ground, also the substrate of every device
*
* Sizing record (first cut)
*   Q3    one Nx=10 at 10*IREF (DR4): 1/gm3 = 5.2 ohm at tt; VCE3 = Vbe3 + 30 mV.
*   Q4    16 x Nx=10 with 18 ohm each: a copy of Q1 (160 Nx units over 1.13 ohm) on Q1's reference, so
*         I(Q4) = 10*IREF, PTAT (DR5), not set by VCC or rsil; 16 separate instances average the 10 %
*         per-instance mismatch, and each 18 ohm degenerates its own finger. Its collector puts
*         ~0.3 pF (Cjc + Cjs) on E3; E3 is low impedance (~8 ohm), so it costs little in band.
*   R_o   4.0 ohm (>= 3, DR4) in series with Q3's output; wide and short (contact-dominated).
*   Cout  4 pF: 11 ohm at 3.5 GHz into 50 ohm (0.15 dB), 22 ohm at 1.8 GHz (0.5 dB of rejection).
*   R_bl3 20 kohm E3 to GND, for IREF = 0: Q4 is then off and Q3's base sits at VCC, so E3 =
*         VCC - Vbe3(I_bl3) and Q4's VCE = E3. Vbe3 is lowest hot: 1.34 V at 1.98 V, 85 C (1.19 V at
*         -40 C); 100 kohm gives 1.39 V, 5 kohm 1.30 V (Vbe is logarithmic). Costs 46 uA (tt).
*   R_bl  1 kohm RFOUT to GND (optional, DR4): the port's load at 0.1 GHz, where Cout opens it.
*   Bias check (benches/review_bias.sp): I(Q3) 5.05 tt, 5.84 ss, 3.91 ss_cold, 3.97 ff mA
*         (= 10*IREF + R_bl3's current); I(Q4)/IREF 9.76..10.1. VCE3 0.85 (ss) .. 0.93 V (ss_cold);
*         VCE4 0.69 (ss_cold, ~0.4 V clear of saturation) .. 1.06 V (ff: + 0.2 V signal = 1.26 < 1.5 V);
*         IREF off: VCE4 1.34 V at 1.98 V, 85 C. Re Z(RFOUT) >= 10.5 ohm from 0.1 to 30 GHz at tt/ss/ff
*         with a stand-in cascode load (9 ohm + 1.5 nH, 100 ohm damping; scratch run, not this deck).
*
.subckt follower OUT VB3 RFOUT VCC GND
XQ3 VCC OUT E3 GND npn13G2 Nx=10              $ Q3 follower: one Nx=10 at 5 mA (DR4: bounded current, one device)
XRo E3 EO GND rppd w=50u l=0.5u               $ R_o 4.0 ohm (>= 3, DR4); wide and short, contact-dominated
XCout EO RFOUT cap_cmim w=51.6u l=51.6u       $ Cout 4 pF: AC coupling into the 50 ohm load
XRbl RFOUT GND GND rppd w=1u l=3.6u           $ R_bl 1.0 kohm: low-frequency load for mu at 0.1 GHz (DR4)
XRbl3 E3 GND GND rppd w=0.5u l=38.7u          $ R_bl3 20 kohm: Q4's VCE < 1.5 V when IREF = 0 (review case)
* Q4 sink: 16 separate Nx=10, each with its own 18 ohm (16 x 18 = 1.13 ohm total, = Q1's emitter R)
XQ4a E3 VB3 S4a GND npn13G2 Nx=10             $ Q4 1 of 16: 0.31 mA, same density as Q1 and Qref
XR4a S4a GND GND rppd w=12u l=0.57u           $ 18 ohm: 16 x 18 ohm = 1.13 ohm = Qref's R_E / 10
XQ4b E3 VB3 S4b GND npn13G2 Nx=10             $ Q4 2 of 16
XR4b S4b GND GND rppd w=12u l=0.57u           $ 18 ohm
XQ4c E3 VB3 S4c GND npn13G2 Nx=10             $ Q4 3 of 16
XR4c S4c GND GND rppd w=12u l=0.57u           $ 18 ohm
XQ4d E3 VB3 S4d GND npn13G2 Nx=10             $ Q4 4 of 16
XR4d S4d GND GND rppd w=12u l=0.57u           $ 18 ohm
XQ4e E3 VB3 S4e GND npn13G2 Nx=10             $ Q4 5 of 16
XR4e S4e GND GND rppd w=12u l=0.57u           $ 18 ohm
XQ4f E3 VB3 S4f GND npn13G2 Nx=10             $ Q4 6 of 16
XR4f S4f GND GND rppd w=12u l=0.57u           $ 18 ohm
XQ4g E3 VB3 S4g GND npn13G2 Nx=10             $ Q4 7 of 16
XR4g S4g GND GND rppd w=12u l=0.57u           $ 18 ohm
XQ4h E3 VB3 S4h GND npn13G2 Nx=10             $ Q4 8 of 16
XR4h S4h GND GND rppd w=12u l=0.57u           $ 18 ohm
XQ4i E3 VB3 S4i GND npn13G2 Nx=10             $ Q4 9 of 16
XR4i S4i GND GND rppd w=12u l=0.57u           $ 18 ohm
XQ4j E3 VB3 S4j GND npn13G2 Nx=10             $ Q4 10 of 16
XR4j S4j GND GND rppd w=12u l=0.57u           $ 18 ohm
XQ4k E3 VB3 S4k GND npn13G2 Nx=10             $ Q4 11 of 16
XR4k S4k GND GND rppd w=12u l=0.57u           $ 18 ohm
XQ4l E3 VB3 S4l GND npn13G2 Nx=10             $ Q4 12 of 16
XR4l S4l GND GND rppd w=12u l=0.57u           $ 18 ohm
XQ4m E3 VB3 S4m GND npn13G2 Nx=10             $ Q4 13 of 16
XR4m S4m GND GND rppd w=12u l=0.57u           $ 18 ohm
XQ4n E3 VB3 S4n GND npn13G2 Nx=10             $ Q4 14 of 16
XR4n S4n GND GND rppd w=12u l=0.57u           $ 18 ohm
XQ4o E3 VB3 S4o GND npn13G2 Nx=10             $ Q4 15 of 16
XR4o S4o GND GND rppd w=12u l=0.57u           $ 18 ohm
XQ4p E3 VB3 S4p GND npn13G2 Nx=10             $ Q4 16 of 16
XR4p S4p GND GND rppd w=12u l=0.57u           $ 18 ohm
.ends follower
