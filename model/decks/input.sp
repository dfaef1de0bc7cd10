ouruwb model, input two-port
*----------------------------------------------------------------------------
* input.sp  T, Q1, Le and Q2 into a held OUT
*----------------------------------------------------------------------------
.include header.spice
.include core.spice
.include board.sp
.param iref_scale=1
.param a1=4m a2=40m fsig=4.25e9 tstep=12n tend=44n

*-- bias and coils -------------------------------------------------------------
VCC    VCC   0  {vdd}
BIREF  VCC   IREF  I = {iref_scale*0.5m*(temper+273.15)/300.15}   $ PTAT, from VCC
XDUT   PIN  POUT  VCC_CORE VEE_CORE IREF N1 E1 LP EQO EQC EQG OUT lna_core_probed
XBRD   RFIN RFOUT PIN POUT N1 E1 LP EQO EQC EQG VCC_CORE VEE_CORE VCC 0 lna_board

*-- source and load ------------------------------------------------------------
* The two-level sine is for the transient only; in .ac and .noise it is a short.
VSRC   SRC   SX    dc 0 ac 1
BSRC   SX    0     V = (time < {tstep} ? {a1} : {a2})*sin(2*pi*{fsig}*time)
RSRC   SRC   RFIN  50  noisy=0
RLOAD  RFOUT 0     50  noisy=0

*-- OUT held at AC ground ------------------------------------------------------
* Q2's base is bypassed to E1, so the input reaches OUT through both of Q2's
* terminals and C1 is no place to cut. The cut is at OUT. Q2's collector
* current returns through VSENSE, and HSENSE copies it into a noiseless
* voltage for .noise. The load keeps its DC through the held node.
VSENSE OUT   CS    0
CSENSE CS    0     1n
HSENSE HS    0     VSENSE 1

.control
optran 1 1 1 0 0 0
op
let ic1 = @r.xbrd.xle.r1[i]*1000
echo "ic1_ma = $&ic1"

ac dec 100 0.2e9 30e9
wrdata input_ac.txt i(vsense)

* Each device's share is kept, so the model can tell the load's from the rest.
noise v(hs) vsrc lin 51 3.5e9 8.5e9 1
setplot noise1
set filetype=ascii
write input_noise.raw

tran 7.3529412p 44n 0 7.3529412p
linearize i(vsense)
wrdata input_tran.txt i(vsense)
.endc
.end
