ouruwb pulse
*----------------------------------------------------------------------------
* pulse.sp  peak VCE of every npn13G2 under a train of strong monocycles
*----------------------------------------------------------------------------
* An impulse radar's close echo is a pulse, not a tone. The EMF is a train of
* Gaussian monocycles centred at 6 GHz (tau = 1/(2 pi 6 GHz), the first
* derivative of a Gaussian, as the model's pulse), one every 5 ns, the first
* at 2 ns, four in all. Its peak equals the peak EMF of a tone of pk_dbm
* available from 50 ohm, sqrt(8 x 50 ohm x P) (the row sets -10 and 0 dBm).
* Before 1.5 ns the EMF is below 1e-150 V, so the train starts from the
* checked operating point. VCE is read over the whole record.
* The step is held to 1/128 of the 6 GHz period, trapezoidal, as overdrive.
* Q4 is read on one of its 24 units (the row has no mismatch, so they agree).
* Q_f (collector on C1), Q_d (on B1) and Q_o are the limiter's.
.include ../cells/lna.sp
.param vdd=1.8 iref_scale=1
.param pk_dbm=0 f_centre=6e9 period=5n first=2n
.param polarity=1                                     $ -1 turns every monocycle over (a recorded run)
.param steps=128                                      $ time steps a 6 GHz cycle; the convergence record sets 256 and 512
.param vpk={polarity*sqrt(8*50*1e-3*pow(10,pk_dbm/10))}   $ peak EMF, 50 ohm
.param tau={1/(2*3.14159265358979*f_centre)}
.param tstop={first+3*period+1n}                      $ 1 ns after the fourth
.csparam f_centre={f_centre} tstop={tstop} first={first} period={period} steps={steps}
.func mono(t0) {vpk*((time-t0)/tau)*exp(0.5-((time-t0)/tau)*((time-t0)/tau)/2)}

VCC    VCC   0  {vdd}
BIREF  VCC   IREF  I = {iref_scale*0.5m*(temper+273.15)/300.15}   $ PTAT, from VCC
BSRC   SRC   0  V = mono(first) + mono(first+period) + mono(first+2*period) + mono(first+3*period)
RSRC   SRC   RFIN   50
RLOAD  RFOUT 0      50
XDUT   PIN  POUT  VCC_CORE VEE_CORE IREF N1 E1 LP EQO EQC EQG lna_core
XBRD   RFIN RFOUT PIN POUT N1 E1 LP EQO EQC EQG VCC_CORE VEE_CORE VCC 0 lna_board
.nodeset v(xdut.xfol.e3)=0.95

.save v(iref) v(vcc_core) v(e1) v(xdut.c1) v(xdut.out)
+ v(xdut.xfol.e3) v(xdut.xfol.s4a) v(xdut.xbias.er) v(xdut.b1) v(vee_core)
+ v(xdut.xlim.k) v(xdut.xlim.so)
.control
* No transient fallback: an operating point that fails prints nothing.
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
set biasflag = "$&biasok"

*-- the train, 128 points a 6 GHz cycle at most ---------------------------------
let dt = 1/(steps*f_centre)
tran $&dt $&tstop 0 $&dt

let tranok = 0
if vecmax(time) > 0.999*tstop
  let tranok = 1
end
echo "tran_ok = $&tranok"
if tranok = 0
  echo "Error: the transient stopped before tstop"
end

*-- peak VCE of each device over the whole record ---------------------------------
let biasok = $biasflag
if biasok * tranok = 1
  let vq1 = v(xdut.c1) - v(e1)
  let vq2 = v(xdut.out) - v(xdut.c1)
  let vq3 = v(vcc_core) - v(xdut.xfol.e3)
  let vq4 = v(xdut.xfol.e3) - v(xdut.xfol.s4a)
  let vqr = v(iref) - v(xdut.xbias.er)
  let vqd = v(xdut.b1) - v(vee_core)
  let vqo = v(xdut.xlim.k) - v(xdut.xlim.so)
  let vqf = v(xdut.c1) - v(vee_core)
  let m1 = vecmax(vq1)
  let m2 = vecmax(vq2)
  let m3 = vecmax(vq3)
  let m4 = vecmax(vq4)
  let mr = vecmax(vqr)
  let md = vecmax(vqd)
  let mo = vecmax(vqo)
  let mf = vecmax(vqf)
  let r = ceil(m1*1000)/1000
  echo "vce_q1_max_v = $&r"
  let r = ceil(m2*1000)/1000
  echo "vce_q2_max_v = $&r"
  let r = ceil(m3*1000)/1000
  echo "vce_q3_max_v = $&r"
  let r = ceil(m4*1000)/1000
  echo "vce_q4_max_v = $&r"
  let r = ceil(mr*1000)/1000
  echo "vce_qref_max_v = $&r"
  let r = ceil(md*1000)/1000
  echo "vce_qd_max_v = $&r"
  let r = ceil(mo*1000)/1000
  echo "vce_qo_max_v = $&r"
  let r = ceil(mf*1000)/1000
  echo "vce_qf_max_v = $&r"
  let vall = vq1
  let vall = (vq2 gt vall)*vq2 + (vq2 le vall)*vall
  let vall = (vq3 gt vall)*vq3 + (vq3 le vall)*vall
  let vall = (vq4 gt vall)*vq4 + (vq4 le vall)*vall
  let vall = (vqr gt vall)*vqr + (vqr le vall)*vall
  let vall = (vqd gt vall)*vqd + (vqd le vall)*vall
  let vall = (vqo gt vall)*vqo + (vqo le vall)*vall
  let vall = (vqf gt vall)*vqf + (vqf le vall)*vall
  let mall = vecmax(vall)
  * peak of each pulse in turn, to show whether the limiter's slow action helps
  let w1 = (time lt first+period/2)
  let r = ceil(vecmax(w1*vall)*1000)/1000
  echo "vce_first_pulse_v = $&r"
  let w4 = (time ge first+2.5*period)
  let r = ceil(vecmax(w4*vall)*1000)/1000
  echo "vce_fourth_pulse_v = $&r"
  let r = ceil(vecmax(v(xdut.out))*1000)/1000
  echo "out_max_v = $&r"
  let r = floor(vecmax(time*(vall ge mall - 1e-6))*1e12+0.5)/1000
  echo "t_peak_ns = $&r"
  let r = ceil(mall*1000)/1000
  echo "vce_max_v = $&r"
end
.endc
.end
