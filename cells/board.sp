*----------------------------------------------------------------------------
* board.sp  the coils and routes off the core
*----------------------------------------------------------------------------
* Route inductance is Grover's flat-strip estimate for the planned lengths, on
* TopMetal2 at 11 mohm/sq. None of it is extracted.
.include coil.sp
.include pins.sp

* e1_rail is the core's own E1 rail on Metal4, Metal5 and TopMetal1, as the
* wired bench computes it from the drawing (0.17 ohm); that bench sets it to 0,
* because it puts the drawn rail in itself.
* RFIN and RFOUT are the chip's pads; PIN and POUT are the core's RF ports.
* c_extra is capacitance at RFIN beyond the fitted pad, for the tolerance sweep.
.subckt lna_board RFIN RFOUT PIN POUT N1 E1 LP VCC_CORE VEE_CORE VCC VEE e1_rail=0.17 c_extra=0

*-- pads -----------------------------------------------------------------------
* The pad's shunt capacitance and the ESD pair are taken into the input network
* by a series coil between the pad and the core, so the T sees near 50 ohm.
XPin  RFIN     VCC VEE  rf_pin                $ pad, ESD pair
Cxin  RFIN     VEE      {c_extra+1e-21}       $ tolerance sweep only
XLin  RFIN     PIN_R    coil   L=0.3n         $ series coil, pad to core
XRin  PIN_R    PIN      route  L=20p  R=30m   $ 20 um x 10 um to the core's RFIN
XPout RFOUT    VCC VEE  rf_pin                $ pad, ESD pair
XRout POUT     RFOUT    route  L=50p  R=55m   $ 50 um x 10 um, core's RFOUT to the pad

*-- coils, each on its own route -----------------------------------------------
XRn1  N1       N1_COIL  route  L=30p  R=55m  $ 50 um x 10 um
XL1   N1_COIL  VEE      coil   L=1.45n       $ shunt arm of the T
* E1's route holds the core's own emitter rail too (50 pH over Q1's rows), so
* Le is smaller by as much.
XRe1  E1       E1_COIL  route  L=80p  R={0.055+e1_rail} $ 50 um x 10 um, and the rail
XLe   E1_COIL  VEE      coil   L=0.21n       $ emitter degeneration; 0.21 nH since the limiter (doc/failures.md, entry 45)
XRlp  LP       LP_COIL  route  L=73p  R=0.56 $ 50 um x 10 um, and 52 um of Metal3-5 inside
XLp   VCC      LP_COIL  coil   L=2.0n        $ shunt-peaking load, 2.0 nH since the limiter (doc/failures.md, entry 44)

*-- supply and ground ----------------------------------------------------------
XRvcc VCC_CORE VCC      route  L=60p  R=55m  $ 100 um x 20 um strap
* The ground is a plane along the core's whole lower edge. S11 loses about
* 0.08 dB per pH here, because C_byp and Q4's collectors return through it.
XRvee VEE_CORE VEE      route  L=10p  R=5m   $ 50 um x 300 um plane
.ends lna_board
