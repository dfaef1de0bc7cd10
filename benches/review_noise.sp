ouruwb review_noise
*----------------------------------------------------------------------------
* review_noise.sp  where the noise comes from, at one frequency
*----------------------------------------------------------------------------
* The noise bench at 8.5 GHz, where NF is highest at ss, with every
* noise generator's own output density: review_noise_post.py names each
* element, sums the instances of a device and gives what each costs in NF.
* The source and load resistors are noiseless. The post adds the source's own
* 4kT0Rs at 290 K, because an instance temp= on a resistor gave 317 K here.
.include ../cells/lna.sp
.param vdd=1.8 iref_scale=1
.param c_extra=0                         $ at RFIN beyond the fitted pad: the pad's tolerance sweep

VCC    VCC   0  {vdd}
BIREF  VCC   IREF  I = {iref_scale*0.5m*(temper+273.15)/300.15}   $ PTAT, from VCC
VSRC   SRC   0  dc 0 ac 1
RSRC   SRC   RFIN   50  noisy=0
RLOAD  RFOUT 0      50  noisy=0
XDUT   PIN  POUT  VCC_CORE VEE_CORE IREF N1 E1 LP EQO EQC EQG lna_core
XBRD   RFIN RFOUT PIN POUT N1 E1 LP EQO EQC EQG VCC_CORE VEE_CORE VCC 0 lna_board c_extra={c_extra}

.control
optran 1 1 1 0 0 0
op

*-- bias check -----------------------------------------------------------------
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

*-- noise ----------------------------------------------------------------------
* one point with a summary at it: noise1 then holds each generator's density
noise v(rfout) vsrc lin 1 8.5e9 8.5e9 1
setplot noise1
print all > contributions.txt
.endc
.end
