*----------------------------------------------------------------------------
* board.sp  the coils and routes off the core
*----------------------------------------------------------------------------
* Route inductance is Grover's flat-strip estimate for the planned lengths, on
* TopMetal2 at 11 mohm/sq. None of it is extracted.
.include coil.sp
.include pins.sp

*-- equaliser's coils ------------------------------------------------------------
* The core holds C_b (RFOUT to EQO) and C (EQC to EQG); each route is part of
* the all-pass, so the shunt coil is the leg's 0.23 nH less its two routes.
* The pad and its ESD (about 84 fF) would turn the section's phase against the
* follower's own reflection at 8.5 GHz, so L_o matches them to 50 ohm.
.subckt equaliser_coils POUT EQO EQC EQG RFOUT VEE
XRout POUT     EQI      route  L=50p  R=55m   $ 50 um x 10 um, core's RFOUT to the arms
XLa1  EQI      EQT      coil   L=0.69n        $ arm, L_a (1 + k) = 0.69 nH
XLa2  EQT      EQJ      coil   L=0.69n        $ arm
XReqo EQO      EQJ      route  L=50p  R=55m   $ C_b's far plate to the arms' end
XLm   EQT      EQM      coil   L=0.13n        $ shunt leg, -k L_a = 0.23 nH with the routes
XReqc EQM      EQC      route  L=50p  R=55m   $ to C's top plate
XReqg EQG      VEE      route  L=50p  R=55m   $ C's own return to the ground plane
XLo   EQJ      EQP      coil   L=0.16n        $ pad match, 0.21 nH with its route: R^2 x 84 fF
XRpo  EQP      RFOUT    route  L=50p  R=55m   $ 50 um x 10 um to the pad
.ends equaliser_coils

* e1_rail is the core's own E1 rail on Metal4, Metal5 and TopMetal1, as the
* wired bench computes it from the drawing (0.17 ohm); that bench sets it to 0,
* because it puts the drawn rail in itself.
* RFIN and RFOUT are the chip's pads; PIN and POUT are the core's RF ports.
* c_extra is capacitance at RFIN beyond the fitted pad, for the tolerance sweep.
* c_allpass is a fraction of the all-pass shunt C (0.50 pF, drawn in the core)
* added beside it, for the tolerance rows; negative takes capacitance away.
.subckt lna_board RFIN RFOUT PIN POUT N1 E1 LP EQO EQC EQG VCC_CORE VEE_CORE VCC VEE e1_rail=0.17 c_extra=0 c_allpass=0

*-- pads -----------------------------------------------------------------------
* The pad's shunt capacitance and the ESD pair are taken into the input network
* by a series coil between the pad and the core, so the T sees near 50 ohm.
XPin  RFIN     VCC VEE  rf_pin                $ pad, ESD pair
Cxin  RFIN     VEE      {c_extra+1e-21}       $ tolerance sweep only
XLin  RFIN     PIN_R    coil   L=0.42n        $ series coil, pad to core; 0.42 nH holds S11 at 6-8.5 GHz with L1 at 1.55 nH
XRin  PIN_R    PIN      route  L=20p  R=30m   $ 20 um x 10 um to the core's RFIN
XPout RFOUT    VCC VEE  rf_pin                $ pad, ESD pair

*-- group-delay equaliser -------------------------------------------------------
Xeqc  POUT     EQO EQC EQG RFOUT VEE  equaliser_coils
Cxeq  EQC      EQG      {c_allpass*0.503p+1e-21}   $ tolerance rows only

*-- coils, each on its own route -----------------------------------------------
XRn1  N1       N1_COIL  route  L=30p  R=55m  $ 50 um x 10 um
XL1   N1_COIL  VEE      coil   L=1.55n       $ shunt arm of the T; 1.55 nH lifts 3.5 GHz, the flatness edge at fast corners
* E1's route holds the core's own emitter rail too (50 pH over Q1's rows), so
* Le is smaller by as much.
XRe1  E1       E1_COIL  route  L=80p  R={0.055+e1_rail} $ 50 um x 10 um, and the rail
XLe   E1_COIL  VEE      coil   L=0.19n       $ emitter degeneration; 0.19 nH for NF with the equaliser (doc/failures.md, entry 49)
XRlp  LP       LP_COIL  route  L=73p  R=0.56 $ 50 um x 10 um, and 52 um of Metal3-5 inside
XLp   VCC      LP_COIL  coil   L=1.9n        $ shunt-peaking load, 1.9 nH with B2 at VCC (Design failures, entries 51 and 57)

*-- supply and ground ----------------------------------------------------------
XRvcc VCC_CORE VCC      route  L=60p  R=55m  $ 100 um x 20 um strap
* The ground is a plane along the core's whole lower edge. S11 loses about
* 0.08 dB per pH here, because C_byp and Q4's collectors return through it.
XRvee VEE_CORE VEE      route  L=10p  R=5m   $ 50 um x 300 um plane
.ends lna_board
