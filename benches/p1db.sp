ouruwb p1db: input 1 dB compression at 6 GHz from one stepped transient, and every npn13G2's VCE
* Bench for the rows ip1db and vce_max (ouruwb specification, Binding rows; architecture, Benches).
* The source's available power steps up by p1db_pstep_db every p1db_tstep_ns. Each step lasts 30 ns,
* three times the bias network's settling (R_iso || r_pi with Cext + Cbe at B1, ~10 ns, design review),
* and the fundamental is taken over its last 3 ns (18 cycles). A step starts on a zero crossing of the
* carrier (30 ns is 180 cycles), so the source never jumps. benches/p1db_post.py prints ip1db_dbm,
* gain_6g_db and vce_max_v: the highest VCE on the waveforms up to the 1 dB point, at DC (vce_dc_max_v)
* and with IREF off at VCC = 1.98 V, 85 C and -40 C (vce_off_max_v; second review, case 1).
.include ../cells/lna.sp
.param vdd=1.8 iref_on=1
.param pstart=-34 pstep=1 nsteps=20 tstep=30n fsig=6e9
.param voc0={sqrt(8*50*1e-3*pow(10, pstart/10))}    $ open-circuit amplitude of the first step

VCC VCC 0 {vdd}
BIREF VCC IREF I = {iref_on*0.5m*(temper+273.15)/300.15}   $ the IP's reference input: PTAT, from VCC
BSRC SRC 0 V = {voc0}*pow(10, {pstep}/20*min(floor(time/{tstep}), {nsteps}-1))*sin(2*pi*{fsig}*time)
RSRC SRC RFIN 50                                    $ 50 ohm source
RLOAD RFOUT 0 50                                    $ 50 ohm load
XDUT RFIN RFOUT VCC 0 IREF lna
.nodeset v(xdut.xcore.xfol.e3)=0.95

.save v(rfout) v(vcc) v(iref) v(xdut.e1) v(xdut.xcore.xcas.c1) v(xdut.xcore.out) v(xdut.xcore.xfol.e3)
+ v(xdut.xcore.xfol.s4a) v(xdut.xcore.xbias.er)
.control
optran 1 1 1 0 0 0
echo "p1db_pstart_dbm = -34"
echo "p1db_pstep_db = 1"
echo "p1db_nsteps = 20"
echo "p1db_tstep_ns = 30"
echo "p1db_tmeas_ns = 3"
echo "p1db_f_ghz = 6"
op
* Q1's emitter current: the current in the Le coil's series R (outside the core, so its name holds)
let ic1 = @r.xdut.xle.r1[i]
let iref = @biref[i]
let r = floor(ic1*1e5+0.5)/100
echo "ic1_ma = $&r"
let biasok = 0
if abs(ic1/iref/10 - 1) < 0.1
  let biasok = 1
end
echo "bias_ok = $&biasok"
if biasok = 0
  echo "Error: Q1's current is not within 10 % of 10 x IREF, so the operating point failed; no figure of this run stands"
end
* DC VCE of every device kind: Q1, Q2, Q3, Q4 (its first instance), Qref
define mx(u, w) (u gt w)*u + (u le w)*w
define vce5(u1, u2, u3, u4, u5) vecmax(mx(mx(mx(mx(u1, u2), u3), u4), u5))
let r = floor(vce5(v(xdut.xcore.xcas.c1) - v(xdut.e1), v(xdut.xcore.out) - v(xdut.xcore.xcas.c1), v(vcc) - v(xdut.xcore.xfol.e3), v(xdut.xcore.xfol.e3) - v(xdut.xcore.xfol.s4a), v(iref) - v(xdut.xcore.xbias.er))*1000+0.5)/1000
echo "vce_dc_max_v = $&r"
* the stepped transient: 5.2 ps steps = 32 points a cycle
tran 5.2083333p 600n 0 5.2083333p
let vce_q1 = v(xdut.xcore.xcas.c1) - v(xdut.e1)
let vce_q2 = v(xdut.xcore.out) - v(xdut.xcore.xcas.c1)
let vce_q3 = v(vcc) - v(xdut.xcore.xfol.e3)
let vce_q4 = v(xdut.xcore.xfol.e3) - v(xdut.xcore.xfol.s4a)
let vce_qref = v(iref) - v(xdut.xcore.xbias.er)
linearize v(rfout) vce_q1 vce_q2 vce_q3 vce_q4 vce_qref
wrdata p1db.txt v(rfout) vce_q1 vce_q2 vce_q3 vce_q4 vce_qref
* IREF off at VCC = 1.98 V, hot and cold: every device's VCE
alterparam iref_on=0
reset
alter vcc dc = 1.98
foreach tc 85 -40
  option temp=$tc
  set tname = cold
  if $tc > 0
    set tname = hot
  end
  op
  let r = floor(vce5(v(xdut.xcore.xcas.c1) - v(xdut.e1), v(xdut.xcore.out) - v(xdut.xcore.xcas.c1), v(vcc) - v(xdut.xcore.xfol.e3), v(xdut.xcore.xfol.e3) - v(xdut.xcore.xfol.s4a), v(iref) - v(xdut.xcore.xbias.er))*1000+0.5)/1000
  echo "vce_off_{$tname}_v = $&r"
  set voff_{$tname} = $&r
end
* each op above made its own plot, so the two results are carried in variables
let r = mx($voff_hot, $voff_cold)
echo "vce_off_max_v = $&r"
.endc
.end
