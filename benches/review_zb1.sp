ouruwb review_zb1: the impedance at B1 that terminates the T, beside the ideal 2*pi*fT*Le (design review DR1)
* Block deck: the cascode, follower and bias blocks with Le and Lp at their operating point, the T left
* off; a 1 A AC current into B1 gives Z(B1) = v(b1). fT comes from one Q1 instance copied at Q1's own
* operating point (base-emitter and collector voltages copied through DC-only filters), with its
* collector at AC ground: fT = f |ic/ib| at 2 GHz, where |h21| >> 1.
* Prints: ic1_ma, ft_ghz, re_ideal_ohm (2*pi*fT*Le), and Re, Im Z(B1) at 3.5, 6 and 8.5 GHz.
.include ../cells/coil.sp
.include ../cells/cascode.sp
.include ../cells/follower.sp
.include ../cells/bias.sp
.param vdd=1.8 le=0.3n

VCC VCC 0 {vdd}
BIREF VCC IREF I = {0.5m*(temper+273.15)/300.15}
Xcas B1 E1 LP OUT VCC 0 cascode
Xfol OUT VB3 RFOUT VCC 0 follower
Xbias IREF B1 VB3 0 bias
XLe E1 0 coil L={le}
XLp VCC LP coil L=2.5n
RLOAD RFOUT 0 50
IZ 0 B1 dc 0 ac 1                                   $ 1 A AC into B1: v(b1) is Z(B1)

* one Q1 instance at Q1's operating point, for fT
EBE BEC 0 B1 E1 1                                   $ Q1's VBE ...
RBE BEC BEF 1meg
CBE BEF 0 1u                                        $ ... DC only
ECE CEC 0 xcas.c1 E1 1                              $ Q1's VCE ...
RCE CEC CEF 1meg
CCE CEF 0 1u                                        $ ... DC only
EBF BT 0 BEF 0 1
VIB BT BQ dc 0 ac 0                                 $ base drive, AC on in the second run
VIC CT 0 dc 0
ECF CQ CT CEF 0 1                                   $ collector at AC ground through VIC
XQT CQ BQ 0 0 npn13G2 Nx=10                         $ 1 of Q1's 16 instances

.control
optran 1 1 1 0 0 0
op
let ic1 = @r.xle.r1[i]
let r = floor(ic1*1e5+0.5)/100
echo "ic1_ma = $&r"
ac lin 1 2e9 2e9
alter iz acmag = 0
alter vib acmag = 1
ac lin 1 2e9 2e9
let ft = 2e9*mag(i(vic)/i(vib))
let r = floor(ft/1e7+0.5)/100
echo "ft_ghz = $&r"
let reid = 2*3.14159265*ft*@l.xle.l1[inductance]
let r = floor(reid*10+0.5)/10
echo "re_ideal_ohm = $&r"
alter iz acmag = 1
alter vib acmag = 0
ac lin 3 3.5e9 8.5e9
let z = v(b1)
let zr = real(z)
let zi = imag(z)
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
