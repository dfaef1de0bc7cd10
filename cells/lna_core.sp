*----------------------------------------------------------------------------
* lna_core.sp  the drawn core, its blocks wired
*----------------------------------------------------------------------------
.include hpf.sp
.include cascode.sp
.include follower.sp
.include bias.sp
.include limiter.sp
.include equaliser.sp

.subckt lna_core RFIN RFOUT VCC VEE IREF N1 E1 LP EQO EQC EQG
Xhpf  RFIN N1 B1              VEE  hpf
Xcas  B1   E1 LP  OUT  C1  VCC  VEE  cascode
Xfol  OUT  VB3 RFOUT     VCC  VEE  follower
Xbias IREF B1 VB3              VEE  bias
Xlim  OUT  B1 C1 IREF VB3       VEE  limiter
Xeq   RFOUT EQO EQC EQG               equaliser

*-- supply decoupling ----------------------------------------------------------
* Damped, so it cannot ring with the supply route's inductance in band.
XCsupa VCC  VSUP cap_cmim  w=65.1u l=65.1u   $ 1 of 4, 25.5 pF beside Q3 and R_d
XCsupb VCC  VSUP cap_cmim  w=65.1u l=65.1u
XCsupc VCC  VSUP cap_cmim  w=65.1u l=65.1u
XCsupd VCC  VSUP cap_cmim  w=65.1u l=65.1u
XRsup  VSUP VEE  VEE  rppd w=37.8u l=0.5u    $ 5.3 ohm, near sqrt(L/C) of the supply loop
.ends lna_core
