ouruwb twotone
*----------------------------------------------------------------------------
* twotone.sp  two-tone intermodulation at 4 and 4.5 GHz
*----------------------------------------------------------------------------
* Both tones start at zero, and the spectrum is taken from 30 ns on, three
* times the bias network's settling (R_iso with B1's capacitance). The tones
* share a 2 ns period, and the step puts 512 points in it, so the window holds
* whole periods on the time grid. The post finds each tone's power from the
* EMF itself. At -40 dBm a tone, the model's own level, the third-order
* products rise 3 dB a dB; at -30 dBm they already rise 3.2 dB a dB.
.include ../cells/lna.sp
.param vdd=1.8 iref_scale=1
.param tone_dbm=-40 f_low=4e9 f_high=4.5e9
.param amplitude={sqrt(8*50*1e-3*pow(10, tone_dbm/10))}   $ open-circuit amplitude, each tone

VCC    VCC   0  {vdd}
BIREF  VCC   IREF  I = {iref_scale*0.5m*(temper+273.15)/300.15}   $ PTAT, from VCC
BSRC   SRC   0  V = {amplitude}*(sin(2*pi*{f_low}*time) + sin(2*pi*{f_high}*time))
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

*-- two tones, kept from 30 to 40 ns, 512 points a 2 ns period -----------------
tran 3.90625p 40n 30n 3.90625p
linearize v(rfout) v(src)
wrdata twotone.txt v(rfout) v(src)
.endc
.end
