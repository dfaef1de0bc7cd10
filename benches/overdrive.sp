ouruwb overdrive
*----------------------------------------------------------------------------
* overdrive.sp  peak VCE of every npn13G2 under a strong tone at RFIN
*----------------------------------------------------------------------------
* A tone of pav_dbm available from 50 ohm (the row sets -10 and 0 dBm) starts
* on a zero crossing from the checked operating point, its amplitude rising on
* a raised cosine over 0.2 ns, about one cycle, as a close echo arrives. VCE is
* read over the whole record, so the first cycles count, before the limiter
* has pulled B1 down. Cout charges on the positive peaks and E3 still moves
* 20-30 ns into the tone, so the record runs 46 ns and the settled peaks, over
* its last 5 ns, are printed beside the figure.
* The step is held to 1/128 of the tone's period, trapezoidal. Without the
* limiter OUT jumps 1.8 V in 30 ps, and coarser steps stop with "Timestep too
* small" inside a saturating npn13G2, or read the peaks up to 70 mV low.
* Q4 is read on one of its 24 units (the row has no mismatch, so they agree).
* Q_f (collector on C1), Q_d (on B1) and Q_o are the limiter's.
.include ../cells/lna.sp
.param vdd=1.8 iref_scale=1
.param pav_dbm=0 fsig=6e9
.param voc={sqrt(8*50*1e-3*pow(10,pav_dbm/10))}     $ open-circuit amplitude, 50 ohm
.param tramp=0.2n tsettle=41n tstop=46n
.param steps=128                                      $ time steps a cycle; the convergence record sets 256 and 512
.csparam fsig={fsig} tsettle={tsettle} tstop={tstop} steps={steps}

VCC    VCC   0  {vdd}
BIREF  VCC   IREF  I = {iref_scale*0.5m*(temper+273.15)/300.15}   $ PTAT, from VCC
BSRC   SRC   0  V = {voc}*0.5*(1-cos(pi*min(time/{tramp}, 1)))*sin(2*pi*{fsig}*time)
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

*-- the tone, 128 points a cycle at most ----------------------------------------
let dt = 1/(steps*fsig)
tran $&dt $&tstop 0 $&dt

* A transient that stopped early leaves a short time axis: no figure then.
let tranok = 0
if vecmax(time) > 0.999*tstop
  let tranok = 1
end
echo "tran_ok = $&tranok"
if tranok = 0
  echo "Error: the transient stopped before tstop"
end

*-- peak VCE of each device, whole record and settled ---------------------------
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
  let mall = m1
  if m2 > mall
    let mall = m2
  end
  if m3 > mall
    let mall = m3
  end
  if m4 > mall
    let mall = m4
  end
  if mr > mall
    let mall = mr
  end
  if md > mall
    let mall = md
  end
  if mo > mall
    let mall = mo
  end
  if mf > mall
    let mall = mf
  end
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

  * time of the highest peak, and the settled peaks over the last 5 ns
  let vall = vq1
  let vall = (vq2 gt vall)*vq2 + (vq2 le vall)*vall
  let vall = (vq3 gt vall)*vq3 + (vq3 le vall)*vall
  let vall = (vq4 gt vall)*vq4 + (vq4 le vall)*vall
  let vall = (vqr gt vall)*vqr + (vqr le vall)*vall
  let vall = (vqd gt vall)*vqd + (vqd le vall)*vall
  let vall = (vqo gt vall)*vqo + (vqo le vall)*vall
  let vall = (vqf gt vall)*vqf + (vqf le vall)*vall
  let late = time ge tsettle
  let r = ceil(vecmax(late*vall - 10*(1-late))*1000)/1000
  echo "vce_settled_max_v = $&r"
  let r = ceil(vecmax(late*v(xdut.out) - 10*(1-late))*1000)/1000
  echo "out_settled_max_v = $&r"
  let r = ceil(vecmax(v(xdut.out))*1000)/1000
  echo "out_max_v = $&r"
  let r = floor(vecmax(time*(vall ge mall - 1e-6))*1e12+0.5)/1000
  echo "t_peak_ns = $&r"
  meas tran e3early avg v(xdut.xfol.e3) from=31n to=36n
  meas tran e3late avg v(xdut.xfol.e3) from=41n to=46n
  let r = floor((e3late-e3early)*1e4+0.5)/10
  echo "e3_drift_mv = $&r"
  let r = ceil(mall*1000)/1000
  echo "vce_max_v = $&r"
end
.endc
.end
