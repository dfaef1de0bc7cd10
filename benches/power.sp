ouruwb power
*----------------------------------------------------------------------------
* power.sp  supply power after a start-up from 0 V
*----------------------------------------------------------------------------
* VCC ramps from 0 V in 200 ns and IREF follows it, so self-heating and the
* mirror start cold and off. Figures are averages over the last 100 ns of 1 us.
.include ../cells/lna.sp
.param vdd=1.8 iref_scale=1

VCC    VCC   0  PWL(0 0 200n {vdd})
BIREF  VCC   IREF  I = {iref_scale*0.5m*(temper+273.15)/300.15}*min(max(v(vcc)/{vdd}, 0), 1)
RSRC   RFIN  0  50
RLOAD  RFOUT 0  50
XDUT   PIN  POUT  VCC_CORE VEE_CORE IREF N1 E1 LP EQO EQC EQG lna_core
XBRD   RFIN RFOUT PIN POUT N1 E1 LP EQO EQC EQG VCC_CORE VEE_CORE VCC 0 lna_board

.save v(vcc) i(vcc) v(iref) v(vcc_core) v(e1) @r.xbrd.xle.r1[i] @biref[i]
+ @r.xbrd.xrvcc.r1[i] v(xdut.c1) v(xdut.out)
+ v(xdut.xfol.e3) v(xdut.xfol.s4a) v(xdut.xbias.er)
.control
tran 1n 1u 0 1n

*-- power and currents ---------------------------------------------------------
let pvcc = -v(vcc)*i(vcc)
let ic1t = @r.xbrd.xle.r1[i]
* The core's own VCC current (Q3, R_d and the divider) stands in for Q3's: the
* extraction renames devices inside the core, so a device probe can't reach Q3.
let icoret = -@r.xbrd.xrvcc.r1[i]
let ireft = @biref[i]
meas tran pavg avg pvcc from=900n to=1u
meas tran ic1avg avg ic1t from=900n to=1u
meas tran icoreavg avg icoret from=900n to=1u
meas tran irefavg avg ireft from=900n to=1u
let r = floor(pavg*1e4+0.5)/10
echo "p_mw = $&r"
let r = floor(ic1avg*1e5+0.5)/100
echo "ic1_ma = $&r"
let r = floor(icoreavg*1e5+0.5)/100
echo "ivcc_core_ma = $&r"
let r = floor(irefavg*1e5+0.5)/100
echo "iref_ma = $&r"
let r = floor(ic1avg/irefavg*100+0.5)/100
echo "ic1_ratio = $&r"
let biasok = 0
if abs(ic1avg/irefavg/10 - 1) < 0.1
  let biasok = 1
end
echo "bias_ok = $&biasok"
if biasok = 0
  echo "Error: Q1's current is not within 10 % of 10 x IREF, so the operating point failed"
end

*-- idle VCE of each device kind -----------------------------------------------
let vceq1 = v(xdut.c1) - v(e1)
let vceq2 = v(xdut.out) - v(xdut.c1)
let vceq3 = v(vcc_core) - v(xdut.xfol.e3)
let vceq4 = v(xdut.xfol.e3) - v(xdut.xfol.s4a)
let vceqr = v(iref) - v(xdut.xbias.er)
meas tran vq1 avg vceq1 from=900n to=1u
meas tran vq2 avg vceq2 from=900n to=1u
meas tran vq3 avg vceq3 from=900n to=1u
meas tran vq4 avg vceq4 from=900n to=1u
meas tran vqr avg vceqr from=900n to=1u
let r = floor(vq1*1000+0.5)/1000
echo "vce_q1_v = $&r"
let r = floor(vq2*1000+0.5)/1000
echo "vce_q2_v = $&r"
let r = floor(vq3*1000+0.5)/1000
echo "vce_q3_v = $&r"
let r = floor(vq4*1000+0.5)/1000
echo "vce_q4_v = $&r"
let r = floor(vqr*1000+0.5)/1000
echo "vce_qref_v = $&r"
.endc
.end
