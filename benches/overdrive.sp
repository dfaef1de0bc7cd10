ouruwb overdrive
*----------------------------------------------------------------------------
* overdrive.sp  peak VCE of every npn13G2 under a strong tone at RFIN
*----------------------------------------------------------------------------
* A tone of pav_dbm available from 50 ohm (the row sets -10 and 0 dBm) starts
* on a zero crossing from the checked operating point, its amplitude rising on
* a raised cosine over 3 ns, so neither the source nor its slope jumps. Cout
* charges on the positive peaks and E3 still moves 20-30 ns into the tone
* (review P8), so VCE is read over 41-46 ns, after 41 ns of tone; at ss_cold,
* 0 dBm, a 100 ns run reads the same within 3 mV.
* The step is held to 1/128 of the tone's period, trapezoidal. Without the
* limiter OUT jumps 1.8 V in 30 ps, and coarser steps stop with "Timestep too
* small" inside a saturating npn13G2 (1/32 at 3.5 GHz; 1/64 at tt 6 GHz and ss
* 3.5 GHz; gear at 1/32 and 1/64 elsewhere), or read the peaks up to 70 mV low.
* Q4 is read on one of its 24 units (the row has no mismatch, so they agree).
* Q_d and Q_o are the limiter's (cells/limiter.sp).
.include ../cells/lna.sp
.param vdd=1.8 iref_scale=1
.param pav_dbm=0 fsig=6e9
.param voc={sqrt(8*50*1e-3*pow(10,pav_dbm/10))}     $ open-circuit amplitude, 50 ohm
.param tramp=3n tread=41n tstop=46n
.csparam fsig={fsig} tread={tread} tstop={tstop}

VCC    VCC   0  {vdd}
BIREF  VCC   IREF  I = {iref_scale*0.5m*(temper+273.15)/300.15}   $ PTAT, from VCC
BSRC   SRC   0  V = {voc}*0.5*(1-cos(pi*min(time/{tramp}, 1)))*sin(2*pi*{fsig}*time)
RSRC   SRC   RFIN   50
RLOAD  RFOUT 0      50
XDUT   PIN  POUT  VCC_CORE VEE_CORE IREF N1 E1 LP EQO EQC EQG lna_core
XBRD   RFIN RFOUT PIN POUT N1 E1 LP EQO EQC EQG VCC_CORE VEE_CORE VCC 0 lna_board
.nodeset v(xdut.xfol.e3)=0.95

.save v(iref) v(vcc_core) v(e1) v(xdut.xcas.c1) v(xdut.out)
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
let dt = 1/(128*fsig)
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

*-- peak VCE of each device over the read window --------------------------------
* Outside the window each trace is set to -10 V, so vecmax sees the window only.
let biasok = $biasflag
if biasok * tranok = 1
  let win = time ge tread
  let m1 = vecmax(win*(v(xdut.xcas.c1) - v(e1)) - 10*(1-win))
  let m2 = vecmax(win*(v(xdut.out) - v(xdut.xcas.c1)) - 10*(1-win))
  let m3 = vecmax(win*(v(vcc_core) - v(xdut.xfol.e3)) - 10*(1-win))
  let m4 = vecmax(win*(v(xdut.xfol.e3) - v(xdut.xfol.s4a)) - 10*(1-win))
  let mr = vecmax(win*(v(iref) - v(xdut.xbias.er)) - 10*(1-win))
  let md = vecmax(win*(v(xdut.b1) - v(vee_core)) - 10*(1-win))
  let mo = vecmax(win*(v(xdut.xlim.k) - v(xdut.xlim.so)) - 10*(1-win))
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
  * OUT's and E3's peaks, and E3's drift over the last 10 ns, for the designer
  let r = ceil(vecmax(win*v(xdut.out) - 10*(1-win))*1000)/1000
  echo "out_max_v = $&r"
  let r = ceil(vecmax(win*v(xdut.xfol.e3) - 10*(1-win))*1000)/1000
  echo "e3_max_v = $&r"
  meas tran e3early avg v(xdut.xfol.e3) from=31n to=36n
  meas tran e3late avg v(xdut.xfol.e3) from=41n to=46n
  let r = floor((e3late-e3early)*1e4+0.5)/10
  echo "e3_drift_mv = $&r"
  let r = ceil(mall*1000)/1000
  echo "vce_max_v = $&r"
end
.endc
.end
