ouruwb review_bias
*----------------------------------------------------------------------------
* review_bias.sp  mirror ratios to Q1 and the sink
*----------------------------------------------------------------------------
* The bias block with a stand-in for Q1 (16 instances, emitters over Le's and
* its route's series R, collectors held at 0.7 V) and the follower with OUT
* held 30 mV below VCC, into 50 ohm.
.include ../cells/bias.sp
.include ../cells/follower.sp
.param vdd=1.8 iref_scale=1

VCC    VCC   0  {vdd}
BIREF  VCC   X_IREF  I = {iref_scale*0.5m*(temper+273.15)/300.15}
XBIAS  X_IREF B1 VB3 0  bias
VC1    C1  0  0.7
RE1    E1  0  1.311                             $ Le's R with its route's
XQ1a   C1 B1 E1 0 npn13G2 Nx=10
XQ1b   C1 B1 E1 0 npn13G2 Nx=10
XQ1c   C1 B1 E1 0 npn13G2 Nx=10
XQ1d   C1 B1 E1 0 npn13G2 Nx=10
XQ1e   C1 B1 E1 0 npn13G2 Nx=10
XQ1f   C1 B1 E1 0 npn13G2 Nx=10
XQ1g   C1 B1 E1 0 npn13G2 Nx=10
XQ1h   C1 B1 E1 0 npn13G2 Nx=10
XQ1i   C1 B1 E1 0 npn13G2 Nx=10
XQ1j   C1 B1 E1 0 npn13G2 Nx=10
XQ1k   C1 B1 E1 0 npn13G2 Nx=10
XQ1l   C1 B1 E1 0 npn13G2 Nx=10
XQ1m   C1 B1 E1 0 npn13G2 Nx=10
XQ1n   C1 B1 E1 0 npn13G2 Nx=10
XQ1o   C1 B1 E1 0 npn13G2 Nx=10
XQ1p   C1 B1 E1 0 npn13G2 Nx=10
VOFS   VCC OUT 30m
VM3    VCC VCC3 0                               $ Q3's collector current
XFOL   OUT VB3 RFOUT VCC3 0  follower
RL     RFOUT 0  50
.nodeset v(xfol.e3)=0.9

.control
optran 1 1 1 0 0 0
op
let ic1  = -i(VC1)
let ic3  = i(VM3)
let iref = @biref[i]
* Q4 is Q3's emitter current less R_bl3's
let ic4  = ic3 + i(VOFS) - v(xfol.e3)/20k
let r = floor(ic1*1e5+0.5)/100
echo "ic1_ma = $&r"
let r = floor(ic3*1e5+0.5)/100
echo "ic3_ma = $&r"
let r = floor(ic4*1e5+0.5)/100
echo "ic4_ma = $&r"
let r = floor(ic1/iref*100+0.5)/100
echo "ratio1 = $&r"
let r = floor(ic4/iref*100+0.5)/100
echo "ratio4 = $&r"
let r = floor(v(B1)*1000+0.5)/1000
echo "vb1_v = $&r"
let r = floor((v(X_IREF)-v(xbias.er))*1000+0.5)/1000
echo "vce_qref_v = $&r"
let r = floor((v(xfol.e3)-v(xfol.s4a))*1000+0.5)/1000
echo "vce_q4_v = $&r"
.endc
.end
