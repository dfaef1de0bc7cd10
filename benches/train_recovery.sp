ouruwb train_recovery
*----------------------------------------------------------------------------
* train_recovery.sp  gain recovery after a train of 0 dBm monocycles
*----------------------------------------------------------------------------
* The recovery deck's probe (-40 dBm at 4 GHz, rising over its first 1 ns)
* with the pulse deck's train in place of the tone burst: four Gaussian
* monocycles centred at 6 GHz (tau = 1/(2 pi 6 GHz)), one every 5 ns, the
* first at 7 ns, peak EMF of a tone of train_dbm available (sqrt(8 x 50 ohm
* x P)). The gain is read from 3 to 7 ns before the train, and the record
* runs 26 ns past the last pulse. train_recovery_post.py reads the probe
* through the recovery post's sliding 1 ns Hann window; the windows that
* hold a pulse read its spectrum at 4 GHz, so only the time from the last
* pulse until the gain stays back is a figure.
* Solver and step as the recovery deck: gear, reltol=1e-4, 0.625 ps.
.include ../cells/lna.sp
.param vdd=1.8 iref_scale=1
.param probe_dbm=-40 train_dbm=0
.param v0dbm=0.6324555                                $ EMF for 0 dBm available, sqrt(8 x 50 ohm x 1 mW)
.param fp=4e9 tp=1n first=7n period=5n f_centre=6e9
.param vpk={v0dbm*pow(10, train_dbm/20)}
.param tau={1/(2*3.14159265358979*f_centre)}
.func mono(t0) {vpk*((time-t0)/tau)*exp(0.5-((time-t0)/tau)*((time-t0)/tau)/2)}

VCC    VCC   0  {vdd}
BIREF  VCC   IREF  I = {iref_scale*0.5m*(temper+273.15)/300.15}   $ PTAT, from VCC
BSRC   SRC   0  V = {v0dbm}*pow(10, {probe_dbm}/20)*sin(2*pi*{fp}*time)*(time < {tp} ? 0.5 - 0.5*cos(pi*time/{tp}) : 1)
+ + mono(first) + mono(first+period) + mono(first+2*period) + mono(first+3*period)
RSRC   SRC   RFIN   50
RLOAD  RFOUT 0      50
XDUT   PIN  POUT  VCC_CORE VEE_CORE IREF N1 E1 LP EQO EQC EQG lna_core
XBRD   RFIN RFOUT PIN POUT N1 E1 LP EQO EQC EQG VCC_CORE VEE_CORE VCC 0 lna_board
.nodeset v(xdut.xfol.e3)=0.95
.option method=gear reltol=1e-4

.save v(rfout) v(src) @r.xbrd.xle.r1[i] @biref[i] v(xdut.out) v(xdut.c1) v(e1) v(vee_core)
.control
* No transient fallback: an operating point that fails stops the bench.
optran 1 1 1 0 0 0

*-- schedule, for the post -----------------------------------------------------
echo "rec_fp_ghz = 4"
echo "rec_tp_ns = 1"
echo "train_first_ns = 7"
echo "train_period_ns = 5"
echo "train_pulses = 4"
echo "rec_window_ns = 1"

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

*-- probe and train, from that operating point, 0.625 ps steps -----------------
tran 0.625p 48n 0 0.625p
let ic1t = @r.xbrd.xle.r1[i]
let ireft = @biref[i]
* Q1, Q2 and Q_f, which share Lp's flyback, read over the whole record: the
* trailing edge of the last pulse counts too
let vq1 = v(xdut.c1) - v(e1)
let vq2 = v(xdut.out) - v(xdut.c1)
let vqf = v(xdut.c1) - v(vee_core)
let r = ceil(vecmax(vq1)*1000)/1000
echo "vce_q1_max_v = $&r"
let r = ceil(vecmax(vq2)*1000)/1000
echo "vce_q2_max_v = $&r"
let r = ceil(vecmax(vqf)*1000)/1000
echo "vce_qf_max_v = $&r"
linearize v(rfout) v(src) ic1t ireft
wrdata train_recovery.txt v(rfout) v(src) ic1t ireft
.endc
.end
