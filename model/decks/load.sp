ouruwb model, cascode load
*----------------------------------------------------------------------------
* load.sp  impedance at OUT, with Q2 and the follower
*----------------------------------------------------------------------------
.include header.spice
.include core.spice
.include board.sp
.param iref_scale=1
.param a1=0.1m a2=1m fsig=4.25e9 tstep=12n tend=44n

*-- bias and coils -------------------------------------------------------------
VCC    VCC   0  {vdd}
BIREF  VCC   IREF  I = {iref_scale*0.5m*(temper+273.15)/300.15}   $ PTAT, from VCC
XDUT   PIN  POUT  VCC_CORE VEE_CORE IREF N1 E1 LP EQO EQC EQG OUT lna_core_probed
XBRD   RFIN RFOUT PIN POUT N1 E1 LP EQO EQC EQG VCC_CORE VEE_CORE VCC 0 lna_board

*-- terminations ---------------------------------------------------------------
RSRC   RFIN  0     50  noisy=0
RLOAD  RFOUT 0     50  noisy=0

*-- current into OUT -----------------------------------------------------------
IINJ   0     OUT   dc 0 ac 1
BINJ   0     OUT   I = (time < {tstep} ? {a1} : {a2})*sin(2*pi*{fsig}*time)

.control
optran 1 1 1 0 0 0
op

ac dec 100 0.2e9 30e9
wrdata load_ac.txt v(out)

tran 7.3529412p 44n 0 7.3529412p
linearize v(out)
wrdata load_tran.txt v(out)
.endc
.end
