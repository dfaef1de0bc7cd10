* coil: lumped model of an off-core spiral or bond-wire coil
* Q = omega*L/R = 10 at 6 GHz (ouruwb specification, The brief); R is fixed, so
* Q rises as f below 6 GHz and the DC drop is I*R (design review DR7).
*
* A    one end
* B    other end
* L    inductance, 0.2n < L < 3n
.subckt coil A B L=1n
L1 A M {L}                        $ the coil itself
R1 M B {2*3.14159265*6e9*L/10}    $ series loss, omega*L/Q at 6 GHz: 0.75 ohm per nH
.ends coil
