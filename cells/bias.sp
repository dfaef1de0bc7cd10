*----------------------------------------------------------------------------
* bias.sp  PTAT reference mirrored to Q1 and the sink
*----------------------------------------------------------------------------

.subckt bias IREF B1 VB3 VEE

*-- reference ------------------------------------------------------------------
* Sixteen separate instances at Q1's current density: 16 Nx units against Q1's
* 160. The kit gives each instance 10 % of area whatever its Nx, so sixteen
* units, as many as Q1's, halve the reference's share of the mirror's spread
* against four Nx=4 units (sigma of Q1's ratio 0.40 to 0.27 over 200 samples,
* schematic, tt).
XQRa  IREF BR ER  VEE  npn13G2  Nx=1         $ 1 of 16, ratio 10 to Q1, 15 to Q4
XQRb  IREF BR ER  VEE  npn13G2  Nx=1
XQRc  IREF BR ER  VEE  npn13G2  Nx=1
XQRd  IREF BR ER  VEE  npn13G2  Nx=1
XQRe  IREF BR ER  VEE  npn13G2  Nx=1
XQRf  IREF BR ER  VEE  npn13G2  Nx=1
XQRg  IREF BR ER  VEE  npn13G2  Nx=1
XQRh  IREF BR ER  VEE  npn13G2  Nx=1
XQRi  IREF BR ER  VEE  npn13G2  Nx=1
XQRj  IREF BR ER  VEE  npn13G2  Nx=1
XQRk  IREF BR ER  VEE  npn13G2  Nx=1
XQRl  IREF BR ER  VEE  npn13G2  Nx=1
XQRm  IREF BR ER  VEE  npn13G2  Nx=1
XQRn  IREF BR ER  VEE  npn13G2  Nx=1
XQRo  IREF BR ER  VEE  npn13G2  Nx=1
XQRp  IREF BR ER  VEE  npn13G2  Nx=1
* With ER's own wiring (about 0.75 ohm), R_E near ten times Le's R and the E1
* route's holds the core's emitter rail. 11.65 ohm (ten times) put Q1 at 10.22
* x IREF at tt, and mismatch samples up to 11.24 x stopped at the benches' 10 %
* check; 9.6 ohm centres Q1 at 9.97 x (Design failures, entry 58).
XRE   ER   VEE  VEE  rppd     w=21u l=0.5u      $ R_E 9.6 ohm

*-- base feed ------------------------------------------------------------------
* R_B is ten R_iso in series, so Qref's base drop equals Q1's. R_Bc returns the
* base currents that X loses to Qref, Q1 and Q4 (26 IREF / beta).
XRU1  IREF RB1  VEE  rppd     w=1u  l=2.85u     $ ten R_iso units, so the 10:1 holds with heads
XRU2  RB1  RB2  VEE  rppd     w=1u  l=2.85u
XRU3  RB2  RB3  VEE  rppd     w=1u  l=2.85u
XRU4  RB3  RB4  VEE  rppd     w=1u  l=2.85u
XRU5  RB4  RB5  VEE  rppd     w=1u  l=2.85u
XRU6  RB5  RB6  VEE  rppd     w=1u  l=2.85u
XRU7  RB6  RB7  VEE  rppd     w=1u  l=2.85u
XRU8  RB7  RB8  VEE  rppd     w=1u  l=2.85u
XRU9  RB8  RB9  VEE  rppd     w=1u  l=2.85u
XRU10 RB9  RBC  VEE  rppd     w=1u  l=2.85u
XRBc  RBC  BR   VEE  rppd     w=1u  l=10.25u    $ R_Bc 2.72 kohm
XCB   IREF BR        cap_cmim w=8u  l=8u        $ 0.1 pF, damps the X-Qref loop near 190 MHz

*-- outputs --------------------------------------------------------------------
XRiso IREF B1   VEE  rppd     w=1u  l=2.85u     $ R_iso 750 ohm: isolates B1 from X, and refills Cext within ns after a burst
XRb3  IREF VB3  VEE  rppd     w=1u  l=1.87u     $ 500 ohm, Q4 draws 1.5 x Q1's base current: R_iso / 1.5
XCdec IREF VEE       cap_cmim w=57.7u l=57.7u   $ 5 pF, X at AC ground
XCvb3 VB3  VEE       cap_cmim w=36.5u l=36.5u   $ 2 pF, Q4's base at AC ground


.ends bias
