ouruwb p1db
*----------------------------------------------------------------------------
* p1db.sp  input compression at 6 GHz, stepped transient
*----------------------------------------------------------------------------
* Each 30 ns step is three times the bias network's settling (R_iso with B1's
* capacitance), and starts on a zero crossing of the carrier, so the source
* never jumps. The fundamental is taken over the last 3 ns of each step.
.include ../cells/lna.sp
.param vdd=1.8 iref_scale=1
.param pstart=-34 pstep=1 nsteps=20 tstep=30n fsig=6e9
.param voc0={sqrt(8*50*1e-3*pow(10, pstart/10))}    $ open-circuit amplitude, first step

VCC    VCC   0  {vdd}
BIREF  VCC   IREF  I = {iref_scale*0.5m*(temper+273.15)/300.15}   $ PTAT, from VCC
BSRC   SRC   0  V = {voc0}*pow(10, {pstep}/20*min(floor(time/{tstep}), {nsteps}-1))*sin(2*pi*{fsig}*time)
RSRC   SRC   RFIN   50
RLOAD  RFOUT 0      50
XDUT   PIN  POUT  VCC_CORE VEE_CORE IREF N1 E1 LP EQO EQC EQG lna_core
XBRD   RFIN RFOUT PIN POUT N1 E1 LP EQO EQC EQG VCC_CORE VEE_CORE VCC 0 lna_board
.nodeset v(xdut.xfol.e3)=0.95

.save v(rfout) v(iref) v(vcc_core) v(e1) v(xdut.c1) v(xdut.out)
+ v(xdut.xfol.e3) v(xdut.xfol.s4a) v(xdut.xbias.er) v(xdut.b1) v(vee_core)
+ v(xdut.xlim.k) v(xdut.xlim.so)
.control
optran 1 1 1 0 0 0

*-- schedule, for the post -----------------------------------------------------
echo "p1db_pstart_dbm = -34"
echo "p1db_pstep_db = 1"
echo "p1db_nsteps = 20"
echo "p1db_tstep_ns = 30"
echo "p1db_tmeas_ns = 3"
echo "p1db_f_ghz = 6"

*-- bias check -----------------------------------------------------------------
op
let ic1 = @r.xbrd.xle.r1[i]
let iref = @biref[i]
let r = floor(ic1*1e5+0.5)/100
echo "ic1_ma = $&r"
let biasok = 0
if abs(ic1/iref/10 - 1) < 0.1
  let biasok = 1
end
echo "bias_ok = $&biasok"
if biasok = 0
  echo "Error: Q1's current is not within 10 % of 10 x IREF, so the operating point failed"
end

*-- stepped transient, 32 points a cycle ---------------------------------------
tran 5.2083333p 600n 0 5.2083333p
let vce_q1 = v(xdut.c1) - v(e1)
let vce_q2 = v(xdut.out) - v(xdut.c1)
let vce_q3 = v(vcc_core) - v(xdut.xfol.e3)
let vce_q4 = v(xdut.xfol.e3) - v(xdut.xfol.s4a)
let vce_qr = v(iref) - v(xdut.xbias.er)
* the limiter's Q_f (C1), Q_d (B1) and Q_o share the last column with Qref
let vce_qf = v(xdut.c1) - v(vee_core)
let vce_qd = v(xdut.b1) - v(vee_core)
let vce_qo = v(xdut.xlim.k) - v(xdut.xlim.so)
let vce_qr = (vce_qf gt vce_qr)*vce_qf + (vce_qf le vce_qr)*vce_qr
let vce_qr = (vce_qd gt vce_qr)*vce_qd + (vce_qd le vce_qr)*vce_qr
let vce_qr = (vce_qo gt vce_qr)*vce_qo + (vce_qo le vce_qr)*vce_qr

* The transient starts from the DC operating point (the source is 0 at t = 0),
* so its first point gives the VCE at DC.
define mx(u, w) (u gt w)*u + (u le w)*w
let r = floor(mx(mx(mx(mx(vce_q1[0], vce_q2[0]), vce_q3[0]), vce_q4[0]), vce_qr[0])*1000+0.5)/1000
echo "vce_dc_max_v = $&r"
linearize v(rfout) vce_q1 vce_q2 vce_q3 vce_q4 vce_qr
wrdata p1db.txt v(rfout) vce_q1 vce_q2 vce_q3 vce_q4 vce_qr
.endc
.end
