ouruwb review_load
*----------------------------------------------------------------------------
* review_load.sp  shunt-peaked load's resonance and Q
*----------------------------------------------------------------------------
* A 1 A AC current into OUT gives Z(OUT), with Q2's output, R_L, Lp, R_d and
* the follower's input in it. Q is f0 over the band within 3 dB of the peak.
.include ../cells/coil.sp
.include ../cells/cascode.sp
.include ../cells/follower.sp
.include ../cells/bias.sp
.param vdd=1.8 iref_scale=1

VCC    VCC   0  {vdd}
BIREF  VCC   IREF  I = {iref_scale*0.5m*(temper+273.15)/300.15}
Xcas   B1 E1 LP OUT C1 VCC 0  cascode
Xfol   OUT VB3 RFOUT VCC 0  follower
Xbias  IREF B1 VB3 0  bias
XRe1   E1  E1C  route  L=80p R=0.41
XLe    E1C 0    coil   L=0.239n
XRlp   LP  LPC  route  L=73p R=0.56
XLp    VCC LPC  coil   L=2.3n
RLOAD  RFOUT 0  50
IZ     0  OUT  dc 0 ac 1                        $ v(out) is Z(OUT)

.control
optran 1 1 1 0 0 0
op
ac lin 2991 1e8 3e10
let zm = mag(v(out))
meas ac zpk max zm
meas ac f0 max_at zm
let zh = zpk/sqrt(2)
meas ac flo when zm=zh rise=1
meas ac fhi when zm=zh fall=last
let r = floor(f0/1e7+0.5)/100
echo "f0_ghz = $&r"
let r = floor(zpk+0.5)
echo "zpk_ohm = $&r"
let r = floor(f0/(fhi-flo)*100+0.5)/100
echo "q_tank = $&r"
meas ac z35 find zm at=3.5e9
meas ac z85 find zm at=8.5e9
let r = floor(z35+0.5)
echo "zout_3g5_ohm = $&r"
let r = floor(z85+0.5)
echo "zout_8g5_ohm = $&r"
.endc
.end
