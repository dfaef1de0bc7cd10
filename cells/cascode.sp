*----------------------------------------------------------------------------
* cascode.sp  npn13G2 cascode with shunt-peaked rsil load
*----------------------------------------------------------------------------

.subckt cascode B1 E1 LP OUT C1 VCC VEE

*-- input device ---------------------------------------------------------------
* Sixteen separate instances, so the mirror's mismatch averages (10 % per
* instance whatever Nx). Low density keeps Cbc small against Cbe.
XQ1a  C1  B1  E1  VEE  npn13G2  Nx=10        $ 1 of 16, 10 x IREF / 16, fT near 37 GHz
XQ1b  C1  B1  E1  VEE  npn13G2  Nx=10
XQ1c  C1  B1  E1  VEE  npn13G2  Nx=10
XQ1d  C1  B1  E1  VEE  npn13G2  Nx=10
XQ1e  C1  B1  E1  VEE  npn13G2  Nx=10
XQ1f  C1  B1  E1  VEE  npn13G2  Nx=10
XQ1g  C1  B1  E1  VEE  npn13G2  Nx=10
XQ1h  C1  B1  E1  VEE  npn13G2  Nx=10
XQ1i  C1  B1  E1  VEE  npn13G2  Nx=10
XQ1j  C1  B1  E1  VEE  npn13G2  Nx=10
XQ1k  C1  B1  E1  VEE  npn13G2  Nx=10
XQ1l  C1  B1  E1  VEE  npn13G2  Nx=10
XQ1m  C1  B1  E1  VEE  npn13G2  Nx=10
XQ1n  C1  B1  E1  VEE  npn13G2  Nx=10
XQ1o  C1  B1  E1  VEE  npn13G2  Nx=10
XQ1p  C1  B1  E1  VEE  npn13G2  Nx=10

*-- cascode device -------------------------------------------------------------
XQ2a  OUT B2Q C1  VEE  npn13G2  Nx=10        $ 1 of 3, fT above 150 GHz
XQ2b  OUT B2Q C1  VEE  npn13G2  Nx=10
XQ2c  OUT B2Q C1  VEE  npn13G2  Nx=10

*-- load -----------------------------------------------------------------------
XRL   OUT LP  VEE      rsil     w=8u  l=11.87u    $ R_L 11.5 ohm, small against j omega Lp in band; 8 um for 5 mA
XRd   OUT VCC VEE      rppd     w=2u  l=1.36u     $ R_d 211 ohm, damps the load pole; 196 ohm cost 0.1 dB of NF and 0.3 dB of gain at slow corners

*-- cascode base ---------------------------------------------------------------
* B2 sits at VCC, less Q2's base current on R1 (about 15 mV), so C1 sits one
* Vbe below VCC. When Q1 cuts off on a strong echo, Lp throws OUT up and Q2
* alone would stand the whole flyback (OUT - C1); with C1 this high Q1 takes
* its share, and the limiter's Q_f can pull C1 without starving Q2. R1 stays
* 1.27 kohm: 127 ohm held B2 better on pulses but its noise through B2's
* network cost 0.07 dB of NF at 8.5 GHz, and a capacitor from B2 to VCC moved
* the response's peak to 10 GHz (Design failures, entry 56).
XR1   VCC B2  VEE      rppd     w=1u  l=4.6u      $ R1 1.27 kohm, B2 = VCC - Ib2 x R1; high, so B2's network stays as tuned
* Q2's base is bypassed to Q1's emitter, not to VEE. Q1's collector then follows
* its emitter in band, so Cbc's Miller shunt at B1 falls, and ground-route bounce
* stays out of the input. Above the band E1 turns inductive and would make Q2 an
* oscillator, so C_hf with R_hf holds B2 there.
XCbyp E1  B2           cap_cmim w=17.6u l=17.6u   $ C_byp 0.47 pF, bottom plate on B2
* C_hf and R_hf also carry B2's noise current to VEE instead of into E1 through
* C_byp: Q2's base resistance, R_b2 and R_hf together cost about 1 dB of NF at
* ss, 8.5 GHz (Design failures, entry 60), and 0.49 pF with 14 ohm took 0.15 dB
* of it back against 0.32 pF with 22 ohm.
XChf  B2  BHF          cap_cmim w=18u l=18u       $ C_hf 0.49 pF
XRb2  B2  B2Q VEE      rppd     w=69u l=0.5u      $ R_b2 2.9 ohm base stopper
XRhf  BHF VEE VEE      rppd     w=16u l=0.6u      $ R_hf 14 ohm, damps C_hf against Le; lower is quieter in band; 16 um fills the space beside R_b2

* With IREF off Q2's emitter would float up toward V(B2), near VCC, across Q1.
* The bleed keeps Q2 conducting, so C1 stays a Vbe below B2: 92 kohm left Q1
* at 1.43 V with B2 at VCC (1.98 V, 85 C, extracted), 9.2 kohm at 1.36 V.
XRbl2 C1  VEE VEE      rppd     w=0.5u l=8.96u b=1  $ 9.2 kohm IREF-off bleed, one bend: 0.15 mA from Q2, 0.27 mW


.ends cascode
