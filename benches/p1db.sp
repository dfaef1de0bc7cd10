ouruwb p1db
*----------------------------------------------------------------------------
* p1db.sp  input compression at 6 GHz, stepped transient
*----------------------------------------------------------------------------
* Each full step of 30 ns is three times the bias network's settling (R_iso
* with B1's capacitance), and starts on a zero crossing of the carrier, so the
* source never jumps. The fundamental is taken over the last 3 ns of each step.
*
* Steps 3 to 8 (-31 to -26 dBm) last 15 ns (90 cycles): their gains are only
* compared with the 1 dB drop, and over 12-15 ns they read within 0.0005 dB of
* their 30 ns values at every corner. The full -25 dBm step after them settles
* that away, so the steps read for P1dB keep their gains within 4e-5 dB
* (Transients record, section 5, "Bench run times"). The three small-signal steps and every step
* from -25 dBm on keep 30 ns; the first 90 ns are as before, point for point.
*
* The run ends after the first step whose gain, estimated here from the raw
* time points, is stop_db below the small-signal gain: the post reads nothing
* past the step that crosses 1 dB. The estimate is within 1e-4 dB of the
* post's reading at every corner, so 0.01 dB over 1 dB is margin enough; a
* step that ends the run too early would fail the post, one too late costs
* 30 ns. The run pauses by ngspice's step count (`stop after`): a pause at a
* time (`stop when time > t`) is a breakpoint and moves every later time point
* (Design failures, entry 63). stop_db=99 runs every step, for the curve of
* `make p1db`.
.include ../cells/lna.sp
.param vdd=1.8 iref_scale=1
.param pstart=-34 pstep=1 nsteps=20 tstep=30n fsig=6e9
.param nshort=6 tshort=15n        $ steps 3 to 8 short, after the 3 of the small-signal gain
.param stop_db=1.01               $ drop in dB after which the run ends
.param t1={3*tstep} t2={3*tstep + nshort*tshort}
.param voc0={sqrt(8*50*1e-3*pow(10, pstart/10))}    $ open-circuit amplitude, first step

VCC    VCC   0  {vdd}
BIREF  VCC   IREF  I = {iref_scale*0.5m*(temper+273.15)/300.15}   $ PTAT, from VCC
* step index: 0-2 of tstep, then nshort of tshort, then tstep again
BSRC   SRC   0  V = {voc0}*pow(10, {pstep}/20*min(time < {t1} ? floor(time/{tstep}) :
+   time < {t2} ? 3 + floor((time - {t1})/{tshort}) : {3+nshort} + floor((time - {t2})/{tstep}), {nsteps}-1))
+   *sin(2*pi*{fsig}*time)
RSRC   SRC   RFIN   50
RLOAD  RFOUT 0      50
XDUT   PIN  POUT  VCC_CORE VEE_CORE IREF N1 E1 LP EQO EQC EQG lna_core
XBRD   RFIN RFOUT PIN POUT N1 E1 LP EQO EQC EQG VCC_CORE VEE_CORE VCC 0 lna_board
.nodeset v(xdut.xfol.e3)=0.95

.csparam nsteps={nsteps}
.csparam tstep={tstep}
.csparam nshort={nshort}
.csparam tshort={tshort}
.csparam fsig={fsig}
.csparam pstep={pstep}
.csparam stop_db={stop_db}

.save v(rfout) v(iref) v(vcc_core) v(e1) v(xdut.c1) v(xdut.out)
+ v(xdut.xfol.e3) v(xdut.xfol.s4a) v(xdut.xbias.er) v(xdut.b1) v(vee_core)
+ v(xdut.xlim.k) v(xdut.xlim.so)
.control
optran 1 1 1 0 0 0

*-- schedule, for the post -----------------------------------------------------
echo "p1db_pstart_dbm = -34"
echo "p1db_pstep_db = 1"
let tns = tstep*1e9
echo "p1db_tstep_ns = $&tns"
echo "p1db_nshort = $&nshort"
let tns = tshort*1e9
echo "p1db_tshort_ns = $&tns"
echo "p1db_tmeas_ns = 3"
echo "p1db_f_ghz = 6"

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

*-- stepped transient, 32 points a cycle, to the step past 1 dB ----------------
* The loop's vectors live in the constant plot, which the transient's plot sees.
setplot const
* each step's end (s)
let tend = vector(nsteps)
let tacc = 0
let k = 0
while k lt nsteps
  if (k ge 3) and (k lt 3 + nshort)
    let tacc = tacc + tshort
  else
    let tacc = tacc + tstep
  end
  let tend[k] = tacc
  let k = k + 1
end
let tstop = tend[nsteps - 1]
let dtmax = 5.2083333p
let gk = vector(nsteps)
let nrun = nsteps
let k = 0
let done = 0
let tprev = -1
* first pause just past step 3's end, the first step that can end the run
let nn = ceil(tend[3]/dtmax) + 3
stop after $&nn
tran 5.2083333p $&tstop 0 5.2083333p
while k lt nrun
  * Wait for two time points past the step's end, which linearize needs.
  let tnow = time[length(time) - 1]
  let tk = tend[k] + 2*dtmax
  if (done eq 0) and (tnow le tprev)
    echo "Error: the p1db transient stopped at $&tnow s, before step $&k ended"
    let done = 1
    let nrun = k
  end
  if (tnow ge tk) or (done eq 1)
    if k lt nrun
      * the tone over the step's last 3 ns, from the raw points (a uniform dtmax there)
      let msk = (time gt tend[k] - 3n) * (time le tend[k])
      let ph = 2*pi*fsig*time
      let re = mean(msk*v(rfout)*cos(ph))/mean(msk)
      let im = mean(msk*v(rfout)*sin(ph))/mean(msk)
      let gk[k] = db(2*sqrt(re*re + im*im)) - pstep*k
      let g = gk[k]
      let tns = tend[k]*1e9
      echo "p1db step $&k to $&tns ns: gain $&g dB, less a constant"
      if k ge 3
        let g0 = (gk[0] + gk[1] + gk[2])/3
        if gk[k] le g0 - stop_db
          let nrun = k + 1
        end
      end
    end
    let k = k + 1
  else
    * Resume to the next pause; past the last step's end, resume to tstop
    * and never again, since resuming a finished run starts a new one.
    delete all
    if tk lt tstop - dtmax
      let nn = length(time) + ceil((tk - tnow)/dtmax) + 1
      stop after $&nn
    else
      let done = 1
    end
    let tprev = tnow
    resume
  end
end
delete all
echo "p1db_nsteps = $&nrun"

let vce_q1 = v(xdut.c1) - v(e1)
let vce_q2 = v(xdut.out) - v(xdut.c1)
let vce_q3 = v(vcc_core) - v(xdut.xfol.e3)
let vce_q4 = v(xdut.xfol.e3) - v(xdut.xfol.s4a)
let vce_qr = v(iref) - v(xdut.xbias.er)
* the limiter's Q_f (C1), Q_d (B1) and Q_o share the last column with Qref
let vce_qf = v(xdut.c1) - v(vee_core)
let vce_qd = v(xdut.b1) - v(vee_core)
let vce_qo = v(xdut.xlim.k) - v(xdut.xlim.so)
let vce_qr = (vce_qf gt vce_qr)*vce_qf + (vce_qf le vce_qr)*vce_qr
let vce_qr = (vce_qd gt vce_qr)*vce_qd + (vce_qd le vce_qr)*vce_qr
let vce_qr = (vce_qo gt vce_qr)*vce_qo + (vce_qo le vce_qr)*vce_qr

* The transient starts from the DC operating point (the source is 0 at t = 0),
* so its first point gives the VCE at DC.
define mx(u, w) (u gt w)*u + (u le w)*w
let r = floor(mx(mx(mx(mx(vce_q1[0], vce_q2[0]), vce_q3[0]), vce_q4[0]), vce_qr[0])*1000+0.5)/1000
echo "vce_dc_max_v = $&r"
linearize v(rfout) vce_q1 vce_q2 vce_q3 vce_q4 vce_qr
* The linearized plot runs to tstop whatever the run reached: keep it to the
* last step's end, on a scale of that length.
let nkeep = floor(tend[nrun - 1]/dtmax + 0.5)
let tkeep = time[0, $&nkeep]
let vo = v(rfout)[0, $&nkeep]
let q1 = vce_q1[0, $&nkeep]
let q2 = vce_q2[0, $&nkeep]
let q3 = vce_q3[0, $&nkeep]
let q4 = vce_q4[0, $&nkeep]
let qr = vce_qr[0, $&nkeep]
setscale tkeep
wrdata p1db.txt vo q1 q2 q3 q4 qr
.endc
.end
