ouruwb review_load: the shunt-peaked load's resonance and Q (design review DR2)
* Block deck: the cascode, follower and bias blocks with Le and Lp at their operating point, B1 driven
* by nothing but its bias; a 1 A AC current into OUT gives the load impedance Z(OUT) = v(out), with
* Q2's output, R_L, Lp, R_d and the follower's input all in it. The tank's f0 is where |Z(OUT)| peaks,
* its Q is f0 over the band where |Z(OUT)| stays within 3 dB of the peak; the impedance at the band
* edges shows how far the load is inductive in band.
* Prints: f0_ghz, zpk_ohm, q_tank, zout_3g5_ohm, zout_8g5_ohm.
.include ../cells/coil.sp
.include ../cells/cascode.sp
.include ../cells/follower.sp
.include ../cells/bias.sp
.param vdd=1.8

VCC VCC 0 {vdd}
BIREF VCC IREF I = {0.5m*(temper+273.15)/300.15}
Xcas B1 E1 LP OUT VCC 0 cascode
Xfol OUT VB3 RFOUT VCC 0 follower
Xbias IREF B1 VB3 0 bias
XLe E1 0 coil L=0.3n
XLp VCC LP coil L=2.5n
RLOAD RFOUT 0 50
IZ 0 OUT dc 0 ac 1                                  $ 1 A AC into OUT: v(out) is Z(OUT)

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
let q = f0/(fhi-flo)
let r = floor(q*100+0.5)/100
echo "q_tank = $&r"
meas ac z35 find zm at=3.5e9
meas ac z85 find zm at=8.5e9
let r = floor(z35+0.5)
echo "zout_3g5_ohm = $&r"
let r = floor(z85+0.5)
echo "zout_8g5_ohm = $&r"
.endc
.end
