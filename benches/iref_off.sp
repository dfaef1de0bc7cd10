ouruwb iref_off
*----------------------------------------------------------------------------
* iref_off.sp  VCE of every npn13G2 with IREF off
*----------------------------------------------------------------------------
* The row that reads this deck sets VCC to 1.98 V at both temperature ends.
.include ../cells/lna.sp
.param vdd=1.98

VCC    VCC   0  {vdd}
BIREF  VCC   IREF  I = 0
RSRC   RFIN  0  50
RLOAD  RFOUT 0  50
XDUT   PIN  POUT  VCC_CORE VEE_CORE IREF N1 E1 LP EQO EQC EQG lna_core
XBRD   RFIN RFOUT PIN POUT N1 E1 LP EQO EQC EQG VCC_CORE VEE_CORE VCC 0 lna_board

* Newton starts near the answer. Q4 is off, so E3 sits a weak Vbe below VCC.
.nodeset v(xdut.xfol.e3)=1.3

.control
* No transient fallback: an operating point that fails prints nothing.
optran 1 1 1 0 0 0
op

*-- every device kind ----------------------------------------------------------
let vce_q1 = v(xdut.c1) - v(e1)
let vce_q2 = v(xdut.out) - v(xdut.c1)
let vce_q3 = v(vcc_core) - v(xdut.xfol.e3)
let vce_q4 = v(xdut.xfol.e3) - v(xdut.xfol.s4a)
let vce_qr = v(iref) - v(xdut.xbias.er)
let vce_qf = v(xdut.c1) - v(vee_core)
let vce_qd = v(xdut.b1) - v(vee_core)
let vce_qo = v(xdut.xlim.k) - v(xdut.xlim.so)
define mx(u, w) (u gt w)*u + (u le w)*w
let r = floor(mx(mx(mx(mx(mx(mx(mx(vce_q1, vce_q2), vce_q3), vce_q4), vce_qr), vce_qf), vce_qd), vce_qo)*1000+0.5)/1000
echo "vce_off_max_v = $&r"
.endc
.end
