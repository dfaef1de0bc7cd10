*----------------------------------------------------------------------------
* limiter.sp  overdrive detectors: a fast one on C1, a slow one on B1
*----------------------------------------------------------------------------
* A strong echo drives Q1 into class-C pulses. When Q1 cuts off, Lp's current
* throws OUT up by about I_Lp x R_d, near 1 V, and Q2 stands OUT - C1. An
* impulse radar's echo does this on its first cycle, before any change of
* bias can act, so the detector must give Lp's current a path within that
* cycle.
* C_k carries OUT's rise onto K, the bases of both detectors. Q_f's collector
* is on C1: as OUT rises it pulls C1, Q2 conducts again and takes Lp's current
* to VEE through Q_f. OUT's peak fell from 0.79 to 0.34 V above VCC (pulse
* bench, 0 dBm, ff_slowrc, schematic, eight Q_f units). Q_d's collector is on B1 against
* R_iso's 750 ohm: under a settled tone it lowers Q1's bias over nanoseconds,
* so the mean current in Lp, and the flyback with it, does not creep up cycle
* after cycle. Q_d is one unit against Q_f's six: with four units on B1 the
* pulse peaks were higher (Q2 1.61 V against 1.45 V, same bench and corner),
* since a stronger pull cuts Q1 off harder (Design failures, entries 54-56).
* K sits I_o x R_k below the bias node X (B1 plus R_iso's drop), about 7 Vt
* below B1 at every corner, since I_o is a PTAT copy of the sink's bias: both
* detectors idle at nanoamps. I_o comes from IREF, so the block adds no supply
* current. R_k runs from X, which is at AC ground, not from B1: from B1 it
* would take I_o out of Q1's mirror and feed OUT back onto B1.

.subckt limiter OUT B1 C1 IREF VB3 VEE
XQf   C1  K   VEE  VEE  npn13G2  Nx=6       $ fast detector: sinks Lp's flyback through Q2 within a cycle; 6 units, not 8, for OUT's 10 fF budget; 16 stopped the transient
XQd   B1  K   VEE  VEE  npn13G2  Nx=1       $ slow detector: one unit, enough to hold a settled tone's bias down
XCk   OUT K             cap_cmim w=8u l=8u      $ C_k 97 fF: OUT sees it in series with K's 35 fF, 7 fF more than the one-detector limiter; bottom plate on K
XRka  IREF KA VEE        rppd     w=0.5u l=8.6u $ R_k 17.6 kohm in four units: K's DC offset with I_o, about 7 Vt
XRkb  KA  KB  VEE       rppd     w=0.5u l=8.6u
XRkc  KB  KC  VEE       rppd     w=0.5u l=8.6u
XRkd  KC  K   VEE       rppd     w=0.5u l=8.6u
XQo   K   VB3 SO   VEE  npn13G2  Nx=1       $ I_o about 10 uA, a PTAT copy of the sink's bias
XReo  SO  VEE VEE       rppd     w=0.5u l=5.6u  $ 3 kohm, sets I_o at 1/3 of a Q4 unit's density
.ends limiter
