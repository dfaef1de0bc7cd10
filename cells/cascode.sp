*----------------------------------------------------------------------------
* cascode.sp  npn13G2 cascode with shunt-peaked rsil load
*----------------------------------------------------------------------------

.subckt cascode B1 E1 LP OUT VCC VEE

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
XRd   OUT VCC VEE      rppd     w=2u  l=1.24u     $ R_d 196 ohm, damps the load pole

*-- cascode base ---------------------------------------------------------------
* Nine equal units, interdigitated in layout, so V(B2) = 8/9 VCC tracks
* through process and temperature. R1 is one unit, R2 eight in series. 8/9
* rather than 6/7 lifts C1 by 0.06 V at 1.98 V, which Q2 needs on overdrive
* peaks; Q1 takes it (1.39 V at most at 0 dBm, with the limiter).
XR1   VCC B2  VEE      rppd     w=1u  l=4.6u      $ 1.27 kohm unit, V(B2) = 0.889 VCC
XR2a  B2  D2a VEE      rppd     w=1u  l=4.6u
XR2b  D2a D2b VEE      rppd     w=1u  l=4.6u
XR2c  D2b D2c VEE      rppd     w=1u  l=4.6u
XR2d  D2c D2d VEE      rppd     w=1u  l=4.6u
XR2e  D2d D2e VEE      rppd     w=1u  l=4.6u
XR2f  D2e D2f VEE      rppd     w=1u  l=4.6u
XR2g  D2f D2g VEE      rppd     w=1u  l=4.6u
XR2h  D2g VEE VEE      rppd     w=1u  l=4.6u
* Q2's base is bypassed to Q1's emitter, not to VEE. Q1's collector then follows
* its emitter in band, so Cbc's Miller shunt at B1 falls, and ground-route bounce
* stays out of the input. Above the band E1 turns inductive and would make Q2 an
* oscillator, so C_hf with R_hf holds B2 there.
XCbyp E1  B2           cap_cmim w=17.6u l=17.6u   $ C_byp 0.47 pF, bottom plate on B2
XChf  B2  BHF          cap_cmim w=14.6u l=14.6u   $ C_hf 0.32 pF
XRb2  B2  B2Q VEE      rppd     w=69u l=0.5u      $ R_b2 2.9 ohm base stopper
XRhf  BHF VEE VEE      rppd     w=10u l=0.6u      $ R_hf 22 ohm, damps C_hf against Le; lower is quieter in band

* With IREF off Q2's emitter would float up to V(B2) and put 1.43 V across Q1
* at 1.98 V, 85 C. The bleed keeps Q2 conducting a few microamps.
XRbl2 C1  VEE VEE      rppd     w=0.5u l=89.64u b=1 $ 92 kohm IREF-off bleed, one bend


.ends cascode
