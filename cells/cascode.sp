* cascode: npn13G2 cascode, inductive emitter degeneration, shunt-peaked rsil load
* ouruwb architecture, Blocks table and Signal path; design review DR1, DR2
*
* B1    base of Q1: the T's output and Q1's bias (from bias, R_iso): 0.72 < 0.76 < 0.83 V
* E1    Q1's emitters, to GND through the Le coil (0.3 nH, outside): ~6 mV
* LP    load node, to VCC through the Lp coil (2.5 nH, outside)
* OUT   collector of the cascode = follower's input: VCC - 25 mV
* VCC   supply, 1.62 < 1.80 < 1.98 V
* GND   ground, also the substrate of every device
*
* Sizing record
*   Q1    16 separate Nx=10 at 10*IREF = 5.0 mA (0.31 mA each): low density keeps fT ~ 37 GHz. The
*         real part at B1 is 26-32 ohm from 3.5 to 8.5 GHz at tt with Le = 0.3 nH, well under
*         2*pi*fT*Le = 70 ohm: Cbc's Miller shunt (DR1, benches/review_zb1.sp). Q1's input capacitance
*         (Cbe with diffusion, and Cbc) is the T's C2 with Cext in series.
*   Q2    3 x Nx=10 at 1.7 mA each: fT ~ 140 GHz (one Nx=10 at VCE 1 V: 126 GHz at 1.4 mA, 185 at 2.7 mA),
*         so its emitter is a low impedance for Q1's collector to well above the band.
*   R_L   rsil 4.0 ohm in series with Lp (2.5 nH + 0.94 ohm coil loss): the load is j*omega*Lp in band, so
*         rsil's x0.68..x1.35 corner spread barely moves the gain (DR2).
*   R_d   rppd 118 ohm from OUT to VCC: damps the load's pole with C_L (Q2's Cbc + Ccs, Q3's input,
*         wiring): tank Q 0.64-0.78 at 10.1-11.6 GHz over the corners (benches/review_load.sp), flat_db
*         <= 2.07 dB (DR2).
*   R1/R2 rppd 1.25k / 7.42k: V(B2) = 0.856*VCC, so Q1's VCE stays >= 0.45 V at ss_cold and Q2's VCE
*         <= 1.25 V DC at ff (the architecture's headroom budget); 1.8 V / 8.67k = 0.21 mA at tt.
*   C_byp 5.4 pF: Q2's base at AC ground to 30 GHz (3 ohm at 10 GHz).
*   R_bl2 rppd 92k from Q2's emitter to GND: with IREF = 0 (Q1 off), Q2's emitter would float up to
*         V(B2) less a leakage Vbe, and Q1 saw 1.43 V VCE at 1.98 V, 85 C without it; the bleed
*         (~8 uA) holds Q2's Vbe on (second review, case 1; p1db's vce_off_max_v).
*   Bias check (benches/power.sp, idle after start-up, schematic): Q1 5.00 mA at tt (3.86-5.86 mA over
*         the corners, 10 x IREF, PTAT); VCE1 0.72 tt, 0.51 ss_cold (lowest), 0.83 ff; VCE2 1.01 tt,
*         1.10 ff (highest DC). p1db's vce_max_v (signal to P1dB, DC, IREF off) is 1.341 V at ff, set
*         by the IREF-off point; 0.16 V left to 1.5 V.
*
.subckt cascode B1 E1 LP OUT VCC GND
XQ1a C1 B1 E1 GND npn13G2 Nx=10                $ Q1 1 of 16: 0.31 mA each, fT ~ 37 GHz; 16 x Cbe is C2 of the T
XQ1b C1 B1 E1 GND npn13G2 Nx=10                $ Q1 2 of 16
XQ1c C1 B1 E1 GND npn13G2 Nx=10                $ Q1 3 of 16
XQ1d C1 B1 E1 GND npn13G2 Nx=10                $ Q1 4 of 16
XQ1e C1 B1 E1 GND npn13G2 Nx=10                $ Q1 5 of 16
XQ1f C1 B1 E1 GND npn13G2 Nx=10                $ Q1 6 of 16
XQ1g C1 B1 E1 GND npn13G2 Nx=10                $ Q1 7 of 16
XQ1h C1 B1 E1 GND npn13G2 Nx=10                $ Q1 8 of 16
XQ1i C1 B1 E1 GND npn13G2 Nx=10                $ Q1 9 of 16
XQ1j C1 B1 E1 GND npn13G2 Nx=10                $ Q1 10 of 16
XQ1k C1 B1 E1 GND npn13G2 Nx=10                $ Q1 11 of 16
XQ1l C1 B1 E1 GND npn13G2 Nx=10                $ Q1 12 of 16
XQ1m C1 B1 E1 GND npn13G2 Nx=10                $ Q1 13 of 16
XQ1n C1 B1 E1 GND npn13G2 Nx=10                $ Q1 14 of 16
XQ1o C1 B1 E1 GND npn13G2 Nx=10                $ Q1 15 of 16
XQ1p C1 B1 E1 GND npn13G2 Nx=10                $ Q1 16 of 16
XQ2a OUT B2 C1 GND npn13G2 Nx=10                $ Q2 1 of 3: cascode, 1.7 mA each, fT > 150 GHz
XQ2b OUT B2 C1 GND npn13G2 Nx=10                $ Q2 2 of 3
XQ2c OUT B2 C1 GND npn13G2 Nx=10                $ Q2 3 of 3
XRL OUT LP GND rsil w=4u l=1u                   $ R_L 4.0 ohm: small, so the load is j*omega*Lp in band (DR2)
XRd OUT VCC GND rppd w=2u l=0.64u               $ R_d 118 ohm: damps the load pole, tank Q <= 1.5 (DR2)
XR1 VCC B2 GND rppd w=1u l=4.6u                 $ R1 1.25 kohm: divider top, V(B2) = 0.856*VCC
XR2 B2 GND GND rppd w=1u l=28.6u                $ R2 7.42 kohm: divider bottom
XCbyp B2 GND cap_cmim w=60u l=60u               $ C_byp 5.4 pF: Q2's base at AC ground to 30 GHz
XRbl2 C1 GND GND rppd w=0.5u l=180u             $ R_bl2 92 kohm: Q1's VCE < 1.5 V with IREF off (review case 1)
.ends cascode
