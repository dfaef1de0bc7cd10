ouruwb blocker
*----------------------------------------------------------------------------
* blocker.sp  gain of a weak probe under a strong CW blocker at 3.5 GHz
*----------------------------------------------------------------------------
* A strong out-of-range tone at the band's lower edge must not blind the
* receiver for far echoes. A -40 dBm probe at 6 GHz runs from t = 0 (raised
* cosine over 1 ns); its gain is read from 3 to 5 ns, then a blocker of
* blk_dbm available at 3.5 GHz rises over 0.5 ns from 5 ns and stays on. The
* gain under the blocker is read from 30 to 40 ns, once the bias has moved.
* 6 and 3.5 GHz share a 0.5 GHz grid, so a 2 ns Hann window rejects the
* blocker, its harmonics and their products with the probe; none that is
* first order in the probe falls on 6 GHz but the probe itself.
* Solver as the recovery deck: gear, reltol=1e-4, step 1.25 ps (133 points a
* probe cycle, 1600 a window; a step that wrdata prints exactly, so the post
* finds whole windows).
.include ../cells/lna.sp
.param vdd=1.8 iref_scale=1
.param probe_dbm=-40 blk_dbm=-20
.param v0dbm=0.6324555                                $ EMF for 0 dBm available, sqrt(8 x 50 ohm x 1 mW)
.param fp=6e9 fb=3.5e9 tp=1n ton=5n tr=0.5n
.csparam fp={fp} probe_dbm={probe_dbm}

VCC    VCC   0  {vdd}
BIREF  VCC   IREF  I = {iref_scale*0.5m*(temper+273.15)/300.15}   $ PTAT, from VCC
BSRC   SRC   0  V = {v0dbm}*pow(10, {probe_dbm}/20)*sin(2*pi*{fp}*time)*(time < {tp} ? 0.5 - 0.5*cos(pi*time/{tp}) : 1)
+ + {v0dbm}*pow(10, {blk_dbm}/20)*sin(2*pi*{fb}*(time-{ton}))*(time < {ton} ? 0 :
+   time < {ton+tr} ? 0.5 - 0.5*cos(pi*(time - {ton})/{tr}) : 1)
RSRC   SRC   RFIN   50
RLOAD  RFOUT 0      50
XDUT   PIN  POUT  VCC_CORE VEE_CORE IREF N1 E1 LP EQO EQC EQG lna_core
XBRD   RFIN RFOUT PIN POUT N1 E1 LP EQO EQC EQG VCC_CORE VEE_CORE VCC 0 lna_board
.nodeset v(xdut.xfol.e3)=0.95
.option method=gear reltol=1e-4

.save v(rfout) v(src) @r.xbrd.xle.r1[i] @biref[i]
.control
optran 1 1 1 0 0 0

*-- schedule, for the post -----------------------------------------------------
echo "blk_fp_ghz = 6"
echo "blk_fb_ghz = 3.5"
echo "blk_ton_ns = 5"
echo "blk_window_ns = 2"
echo "blk_read_from_ns = 30"
echo "blk_read_to_ns = 40"
echo "blk_probe_dbm = $&probe_dbm"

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

*-- probe and blocker, 1.25 ps steps -------------------------------------------
tran 1.25p 40n 0 1.25p
let ic1t = @r.xbrd.xle.r1[i]
let ireft = @biref[i]
linearize v(rfout) v(src) ic1t ireft
wrdata blocker.txt v(rfout) v(src) ic1t ireft
.endc
.end
