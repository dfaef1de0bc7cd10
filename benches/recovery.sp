ouruwb recovery
*----------------------------------------------------------------------------
* recovery.sp  gain recovery after a 0 dBm, 6 GHz burst of 5 ns
*----------------------------------------------------------------------------
* A -40 dBm probe at 4 GHz runs all the time, about 18 dB under the lowest
* input P1dB of the corners; the burst comes at 7 ns, once the probe's gain
* has been read from 3 to 7 ns, and the record runs 25.75 ns past the burst's
* end: 20 ns, 5 ns in which the gain must stay back, and half a window.
*
* Why 4 GHz: 4 and 6 GHz share a 0.5 ns period, so the burst, its harmonics
* and every product of the two lie on a 2 GHz grid (2, 8, 10, 12 GHz ...), and
* none that is first order in the probe falls on 4 GHz but the probe itself.
* The post reads the probe through a sliding 1 ns Hann window, which puts that
* whole grid on its nulls (2 GHz is two bins off) and takes the bias's slow
* drift after the burst down as 1/k^3. 4 GHz is as far from 6 GHz as the band
* allows but for its 3.5 GHz edge, and it is no harmonic of 6 GHz.
*
* The burst's edges are raised cosines of 0.5 ns (three cycles) from a zero
* crossing of the carrier, so the EMF and its slope never jump; its width at
* half amplitude is 5 ns, from 7.25 to 12.25 ns. The probe rises the same way
* over its first 1 ns.
*
* Solver: gear with reltol=1e-4 and the step held to 0.625 ps (1/1600 of the
* 1 ns window), from the operating point. Gear keeps the transient running at
* ss and x_slowhbt_fastrc_hot, where the trapezoidal rule stopped with
* "Timestep too small" in Q4. The step is short because the burst pumps B1
* down through Q1's rectified base current, which a coarse step resolves too
* small: at ss_cold a 5.2 ps step read a third of the 0.65 ps figure. Finer
* steps still lengthen it a little (doc/failures.md, entries 37 and 38).
.include ../cells/lna.sp
.param vdd=1.8 iref_scale=1
.param probe_dbm=-40 burst_dbm=0
.param v0dbm=0.6324555                                $ EMF for 0 dBm available, sqrt(8 x 50 ohm x 1 mW)
.param fp=4e9 fb=6e9 tp=1n ton=7n tr=0.5n toff=12n

VCC    VCC   0  {vdd}
BIREF  VCC   IREF  I = {iref_scale*0.5m*(temper+273.15)/300.15}   $ PTAT, from VCC
BSRC   SRC   0  V = {v0dbm}*pow(10, {probe_dbm}/20)*sin(2*pi*{fp}*time)*(time < {tp} ? 0.5 - 0.5*cos(pi*time/{tp}) : 1)
+ + {v0dbm}*pow(10, {burst_dbm}/20)*sin(2*pi*{fb}*time)*(time < {ton} ? 0 :
+   time < {ton+tr} ? 0.5 - 0.5*cos(pi*(time - {ton})/{tr}) : time < {toff} ? 1 :
+   time < {toff+tr} ? 0.5 + 0.5*cos(pi*(time - {toff})/{tr}) : 0)
RSRC   SRC   RFIN   50
RLOAD  RFOUT 0      50
XDUT   PIN  POUT  VCC_CORE VEE_CORE IREF N1 E1 LP EQO EQC EQG lna_core
XBRD   RFIN RFOUT PIN POUT N1 E1 LP EQO EQC EQG VCC_CORE VEE_CORE VCC 0 lna_board
.nodeset v(xdut.xfol.e3)=0.95
.option method=gear reltol=1e-4

.save v(rfout) v(src) @r.xbrd.xle.r1[i] @biref[i]
.control
* No transient fallback: an operating point that fails stops the bench.
optran 1 1 1 0 0 0

*-- schedule, for the post -----------------------------------------------------
echo "rec_fp_ghz = 4"
echo "rec_fb_ghz = 6"
echo "rec_tp_ns = 1"
echo "rec_ton_ns = 7"
echo "rec_tr_ns = 0.5"
echo "rec_toff_ns = 12"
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

*-- probe and burst, from that operating point, 0.625 ps steps -----------------
tran 0.625p 38n 0 0.625p
let ic1t = @r.xbrd.xle.r1[i]
let ireft = @biref[i]
linearize v(rfout) v(src) ic1t ireft
wrdata recovery.txt v(rfout) v(src) ic1t ireft
.endc
.end
