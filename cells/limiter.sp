*----------------------------------------------------------------------------
* limiter.sp  overdrive detector that pulls Q1's base bias down
*----------------------------------------------------------------------------
* A strong tone (a close echo) drives Q1 into class-C pulses. When Q1 cuts
* off, Lp's current throws OUT up to 0.9 V above VCC, while C_byp couples E1's
* kick into B2 and C1 dips, so Q2 sees up to 2.3 V and Q4 1.8 V. A clamp at OUT
* would have to sink that current near VCC + 0.3 V, below a clamp diode's own
* Vbe at -40 C. Q_d senses OUT's positive peaks through C_k instead, and its
* collector pulls B1 down against R_iso: Q1's bias falls, its pulses shrink
* and OUT's excursion stays near 0.4 V above DC.
* K sits I_o x R_k below the bias node X (B1 plus R_iso's drop), about 9 Vt
* below B1 at every corner, since I_o is a PTAT copy of the sink's bias: Q_d
* idles at nanoamps. I_o comes from IREF, so the block adds no supply current.
* R_k runs from X, which is at AC ground, not from B1: from B1 it would take
* I_o out of Q1's mirror (Q1 fell to 8.2 x IREF) and feed OUT back onto B1.

.subckt limiter OUT B1 IREF VB3 VEE
XQd   B1  K   VEE  VEE  npn13G2  Nx=4       $ detector: pulls B1 against R_iso's 750 ohm; idles at nA, 1-2 mA peaks at 0 dBm
XCk   OUT K             cap_cmim w=8.9u l=8.9u  $ C_k 120 fF, 0.9 of OUT's swing on K against Q_d's input; bottom plate on K
XRka  IREF KA VEE        rppd     w=0.5u l=11.5u $ R_k 23.5 kohm in four units: K's DC offset with I_o
XRkb  KA  KB  VEE       rppd     w=0.5u l=11.5u
XRkc  KB  KC  VEE       rppd     w=0.5u l=11.5u
XRkd  KC  K   VEE       rppd     w=0.5u l=11.5u
XQo   K   VB3 SO   VEE  npn13G2  Nx=1       $ I_o about 10 uA, a PTAT copy of the sink's bias
XReo  SO  VEE VEE       rppd     w=0.5u l=5.6u  $ 3 kohm, sets I_o at 1/3 of a Q4 unit's density
.ends limiter
