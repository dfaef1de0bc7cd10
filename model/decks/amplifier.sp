ouruwb model, whole amplifier
*----------------------------------------------------------------------------
* amplifier.sp  S21 of the transistors, for the model's check
*----------------------------------------------------------------------------
.include header.spice
.include core.spice
.include board.sp
.param iref_scale=1

VCC    VCC   0  {vdd}
BIREF  VCC   IREF  I = {iref_scale*0.5m*(temper+273.15)/300.15}   $ PTAT, from VCC
XDUT   PIN  POUT  VCC_CORE VEE_CORE IREF N1 E1 LP EQO EQC EQG OUT lna_core_probed
XBRD   RFIN RFOUT PIN POUT N1 E1 LP EQO EQC EQG VCC_CORE VEE_CORE VCC 0 lna_board

VSRC   SRC   0     dc 0 ac 1
RSRC   SRC   RFIN  50
RLOAD  RFOUT 0     50

.control
optran 1 1 1 0 0 0
op
ac dec 100 0.2e9 30e9
wrdata amplifier_ac.txt v(rfout)
.endc
.end
