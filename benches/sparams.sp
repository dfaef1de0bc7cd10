ouruwb sparams
*----------------------------------------------------------------------------
* sparams.sp  S-parameters and mu, 0.1 to 30 GHz
*----------------------------------------------------------------------------
.include ../cells/lna.sp
.param vdd=1.8 iref_scale=1
.param c_extra=0                         $ at RFIN beyond the fitted pad: the pad's tolerance sweep
.param c_allpass=0                       $ the all-pass shunt C's tolerance, a fraction of its 0.50 pF

VCC    VCC   0  {vdd}
BIREF  VCC   IREF  I = {iref_scale*0.5m*(temper+273.15)/300.15}   $ PTAT, from VCC
VIN    RFIN  0  dc 0 ac 1 portnum 1 z0 50
VOUT   RFOUT 0  dc 0 ac 0 portnum 2 z0 50
XDUT   PIN  POUT  VCC_CORE VEE_CORE IREF N1 E1 LP EQO EQC EQG lna_core
XBRD   RFIN RFOUT PIN POUT N1 E1 LP EQO EQC EQG VCC_CORE VEE_CORE VCC 0 lna_board c_extra={c_extra} c_allpass={c_allpass}

.control
* No transient fallback: an operating point that fails prints nothing.
optran 1 1 1 0 0 0
op

*-- bias check -----------------------------------------------------------------
let ic1 = @r.xbrd.xle.r1[i]
let iref = @biref[i]
let r = floor(ic1*1e5+0.5)/100
echo "ic1_ma = $&r"
let r = floor(iref*1e5+0.5)/100
echo "iref_ma = $&r"
let r = floor(ic1/iref*100+0.5)/100
echo "ic1_ratio = $&r"
let biasok = 0
if abs(ic1/iref/10 - 1) < 0.1
  let biasok = 1
end
echo "bias_ok = $&biasok"
if biasok = 0
  echo "Error: Q1's current is not within 10 % of 10 x IREF, so the operating point failed"
end

*-- S-parameters, figures in the post ------------------------------------------
* A meas on .sp vectors crashes ngspice 45, so nothing is measured here. The
* sweep runs past 30 GHz, so the post interpolates the span's end.
sp dec 100 1e8 3.1e10
wrdata sparams.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
