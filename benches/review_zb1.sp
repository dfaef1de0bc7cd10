ouruwb review_zb1
*----------------------------------------------------------------------------
* review_zb1.sp  impedance at B1 beside 2 pi fT Le
*----------------------------------------------------------------------------
* The cascode, follower and bias at their operating point with Le and Lp on
* their routes, the T left off. Coil values are lna.sp's. fT comes from one Q1
* instance copied at Q1's own bias, collector at AC ground, at 2 GHz.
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
IZ     0  B1  dc 0 ac 1                         $ v(b1) is Z(B1)

*-- one Q1 instance at Q1's bias, for fT ---------------------------------------
EBE    BEC 0  B1 E1  1
RBE    BEC BEF  1meg
CBE    BEF 0    1u                              $ VBE, DC only
ECE    CEC 0  c1 E1  1
RCE    CEC CEF  1meg
CCE    CEF 0    1u                              $ VCE, DC only
EBF    BT  0  BEF 0  1
VIB    BT  BQ  dc 0 ac 0
VIC    CT  0   dc 0
ECF    CQ  CT  CEF 0  1
XQT    CQ  BQ  0  0  npn13G2  Nx=10

.control
optran 1 1 1 0 0 0
op
let ic1 = @r.xle.r1[i]
let r = floor(ic1*1e5+0.5)/100
echo "ic1_ma = $&r"

*-- fT -------------------------------------------------------------------------
alter iz acmag = 0
alter vib acmag = 1
ac lin 1 2e9 2e9
let ft = 2e9*mag(i(vic)/i(vib))
let r = floor(ft/1e7+0.5)/100
echo "ft_ghz = $&r"
let reid = 2*3.14159265*ft*(@l.xle.l1[inductance] + @l.xre1.l1[inductance])
let r = floor(reid*10+0.5)/10
echo "re_ideal_ohm = $&r"

*-- Z(B1) ----------------------------------------------------------------------
alter iz acmag = 1
alter vib acmag = 0
ac lin 3 3.5e9 8.5e9
let zr = real(v(b1))
let zi = imag(v(b1))
let r = floor(zr[0]*10+0.5)/10
echo "re_zb1_3g5_ohm = $&r"
let r = floor(zi[0]*10+0.5)/10
echo "im_zb1_3g5_ohm = $&r"
let r = floor(zr[1]*10+0.5)/10
echo "re_zb1_6g_ohm = $&r"
let r = floor(zi[1]*10+0.5)/10
echo "im_zb1_6g_ohm = $&r"
let r = floor(zr[2]*10+0.5)/10
echo "re_zb1_8g5_ohm = $&r"
let r = floor(zi[2]*10+0.5)/10
echo "im_zb1_8g5_ohm = $&r"
.endc
.end
