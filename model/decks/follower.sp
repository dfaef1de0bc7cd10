ouruwb model, emitter follower
*----------------------------------------------------------------------------
* follower.sp  OUT to RFOUT into 50 ohm
*----------------------------------------------------------------------------
.include header.spice
.include core.spice
.include board.sp
.param iref_scale=1
.param a1=10m a2=60m fsig=4.25e9 tstep=12n tend=44n

*-- bias and coils -------------------------------------------------------------
VCC    VCC   0  {vdd}
BIREF  VCC   IREF  I = {iref_scale*0.5m*(temper+273.15)/300.15}   $ PTAT, from VCC
XDUT   PIN  POUT  VCC_CORE VEE_CORE IREF N1 E1 LP EQO EQC EQG OUT lna_core_probed
XBRD   RFIN RFOUT PIN POUT N1 E1 LP EQO EQC EQG VCC_CORE VEE_CORE VCC 0 lna_board

*-- terminations ---------------------------------------------------------------
RSRC   RFIN  0     50  noisy=0
RLOAD  RFOUT 0     50  noisy=0

*-- OUT driven through a large coupling capacitor -------------------------------
VDRV   DRV   DX    dc 0 ac 1
BDRV   DX    0     V = (time < {tstep} ? {a1} : {a2})*sin(2*pi*{fsig}*time)
CDRV   DRV   OUT   1n

.control
optran 1 1 1 0 0 0
op

ac dec 100 0.2e9 30e9
wrdata follower_ac.txt v(rfout) v(out)

noise v(rfout) vdrv lin 51 3.5e9 8.5e9
setplot noise1
wrdata follower_noise.txt onoise_spectrum

tran 7.3529412p 44n 0 7.3529412p
linearize v(rfout) v(out)
wrdata follower_tran.txt v(rfout) v(out)
.endc
.end
