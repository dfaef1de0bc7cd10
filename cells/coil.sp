*----------------------------------------------------------------------------
* coil.sp  off-core coil and route models
*----------------------------------------------------------------------------

*-- coil -----------------------------------------------------------------------
* Q = 10 at 6 GHz from a fixed series R, so the DC drop is I x omega L / Q.
.subckt coil A B L=1n
L1  A  M  {L}
R1  M  B  {2*3.14159265*6e9*L/10}            $ 3.77 ohm per nH
.ends coil

*-- route ----------------------------------------------------------------------
* A wide TopMetal2 line from the core's edge, about 1 nH/mm and 11 mohm/sq.
.subckt route A B L=50p R=50m
L1  A  M  {L}
R1  M  B  {R}
.ends route
