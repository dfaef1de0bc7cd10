ouruwb monocycle
*----------------------------------------------------------------------------
* monocycle.sp  Gaussian monocycle at 6 GHz, pulse response
*----------------------------------------------------------------------------
* The EMF is the model's monocycle, the first derivative of a Gaussian with
* its spectrum peaking at 6 GHz. It is centred at 20 ns, twice the bias
* network's settling (R_iso with B1's capacitance), and stays below 1e-300 V
* before 19 ns. Only 18.5 to 23.5 ns is kept.
.include ../cells/lna.sp
.param vdd=1.8 iref_scale=1
.param amplitude=10m centre=20n f_centre=6e9   $ as the model's pulse
.param tau={1/(2*3.14159265358979*f_centre)}
.func normalised(x) {(x-centre)/tau}

VCC    VCC   0  {vdd}
BIREF  VCC   IREF  I = {iref_scale*0.5m*(temper+273.15)/300.15}   $ PTAT, from VCC
BSRC   SRC   0  V = amplitude*normalised(time)*exp(0.5-normalised(time)*normalised(time)/2)
RSRC   SRC   RFIN   50
RLOAD  RFOUT 0      50
XDUT   PIN  POUT  VCC_CORE VEE_CORE IREF N1 E1 LP EQO EQC EQG lna_core
XBRD   RFIN RFOUT PIN POUT N1 E1 LP EQO EQC EQG VCC_CORE VEE_CORE VCC 0 lna_board
.nodeset v(xdut.xfol.e3)=0.95

.save v(rfout) v(src)
.control
optran 1 1 1 0 0 0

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

*-- pulse, 0.5 ps steps, the simulator's own points ----------------------------
tran 0.5p 23.5n 18.5n 0.5p
wrdata monocycle.txt v(rfout) v(src)
.endc
.end
