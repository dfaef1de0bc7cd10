* hpf: third-order T high-pass that folds in Q1: series C1, shunt L1, series C2 = Cext + Q1's Cbe
* ouruwb specification, The brief; architecture, Signal path; design review DR1, DR3
*
* RFIN  RF input from the 50 ohm source (DC blocked here)
* N1    T's middle node; the L1 coil (1.53 nH, outside) goes from N1 to GND
* B1    Q1's base: the T's output, terminated by the real part at B1 (26-32 ohm at tt); DC from bias
*
* Sizing record: C1, L1, Cext (with Le and the load) were fitted by ngspice against the computed impedance
* at B1 (DR1, benches/review_zb1.sp), not against 2*pi*fT*Le, for S11 <= -10 dB, ripple edge ~3.3 GHz (DR3)
* and >= 12 dB rejection at 1.8 GHz at all four corners.
*   C1    1.49 pF: series arm; with L1 sets the lower edge and the 1.8 GHz skirt
*   Cext  5.4 pF, >= 3 x Cbe (DR1): C2 = Cext in series with Cbe ~ 0.9 Cbe, the most C2 can be; it also
*         blocks B1's DC from N1 (L1 grounds N1)
*
.subckt hpf RFIN N1 B1
XC1 RFIN N1 cap_cmim w=31.5u l=31.5u            $ C1 1.49 pF: series C of the T (3.4 dB of it lumped in the edge)
XCext N1 B1 cap_cmim w=60u l=60u                $ Cext 5.4 pF: in series with Q1's Cbe forms C2; DC block
.ends hpf
