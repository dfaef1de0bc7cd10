* hpf: third-order T high-pass that folds in Q1: series C1, shunt L1, series C2 = Cext in series with Q1's Cbe
* ouruwb specification, The brief; architecture, Signal path; design review DR1, DR3
*
* RFIN  RF input from the 50 ohm source (DC blocked here)
* N1    T's middle node; the L1 coil (1.53 nH, outside) goes from N1 to GND
* B1    Q1's base: the T's output, terminated by the real part at B1 (26-32 ohm at tt); DC from bias
*
* Sizing record: C1, L1 and Cext were fitted in ngspice together with Le, Lp, R_L and R_d, at all four
* corners, against the whole amplifier's response, so the T is terminated by the simulated impedance at B1
* (26-32 ohm real at tt, benches/review_zb1.sp; DR1), not by 2*pi*fT*Le. Targets of the fit: S11 <= -10.5 dB
* in band, flatness <= 1.8 dB, rejection at 1.8 GHz >= 13 dB, peak S21 >= 12.5 dB, NF <= 4 dB at ss; the
* result (sparams, four corners): S11 <= -9.68 dB, flat_db <= 2.07 dB, rej_1g8_db >= 11.95 dB.
*   C1    1.49 pF: the series arm; with L1 it sets the lower edge and the skirt at 1.8 GHz
*   Cext  5.4 pF, about 7 x Q1's input capacitance (16 x 48 fF, one Nx=10 at 0.35 mA; DR1 asks >= 3 x Cbe):
*         C2 = Cext in series with it is near its most; it also blocks B1's DC from N1 (L1 grounds N1)
*
.subckt hpf RFIN N1 B1
XC1 RFIN N1 cap_cmim w=31.5u l=31.5u            $ C1 1.49 pF: series C of the T; blocks RFIN's DC
XCext N1 B1 cap_cmim w=60u l=60u                $ Cext 5.4 pF: in series with Q1's Cbe forms C2; DC block
.ends hpf
