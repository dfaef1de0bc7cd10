*----------------------------------------------------------------------------
* follower.sp  emitter follower with mirrored sink, into 50 ohm
*----------------------------------------------------------------------------

.subckt follower OUT VB3 RFOUT VCC VEE

*-- follower -------------------------------------------------------------------
XQ3   VCC OUT E3   VEE  npn13G2  Nx=10        $ one device keeps the output resistance positive
XRo   E3  EO  VEE       rppd     w=50u l=0.5u      $ R_o 4.0 ohm series
XCout EO  RFOUT         cap_cmim w=51.6u l=51.6u   $ 4 pF, 11 ohm at 3.5 GHz
XRbl  RFOUT VEE VEE     rppd     w=1u  l=3.6u      $ 1 kohm, loads the port at 0.1 GHz for mu

* With IREF off Q4 is off and Q3's base sits at VCC, so E3 floats up and Q4
* would see 1.68 V at 1.98 V, 85 C. The bleed holds Q3's Vbe up.
XRbl3 E3  VEE VEE       rppd     w=0.5u l=18.99u b=1 $ 20 kohm IREF-off bleed, one bend

*-- sink -----------------------------------------------------------------------
* Q1's copy at 15 x IREF, so Q3's current follows IREF and not VCC, and its
* class-A swing into 50 ohm sets input P1dB.
XQ4a  E3  VB3 S4a  VEE  npn13G2  Nx=10        $ 1 of 24 at Q1's density
XR4a  S4a VEE VEE       rppd     w=10.9u l=0.5u    $ 18.3 ohm, one Q1 instance's emitter R
XQ4b  E3  VB3 S4b  VEE  npn13G2  Nx=10
XR4b  S4b VEE VEE       rppd     w=10.9u l=0.5u
XQ4c  E3  VB3 S4c  VEE  npn13G2  Nx=10
XR4c  S4c VEE VEE       rppd     w=10.9u l=0.5u
XQ4d  E3  VB3 S4d  VEE  npn13G2  Nx=10
XR4d  S4d VEE VEE       rppd     w=10.9u l=0.5u
XQ4e  E3  VB3 S4e  VEE  npn13G2  Nx=10
XR4e  S4e VEE VEE       rppd     w=10.9u l=0.5u
XQ4f  E3  VB3 S4f  VEE  npn13G2  Nx=10
XR4f  S4f VEE VEE       rppd     w=10.9u l=0.5u
XQ4g  E3  VB3 S4g  VEE  npn13G2  Nx=10
XR4g  S4g VEE VEE       rppd     w=10.9u l=0.5u
XQ4h  E3  VB3 S4h  VEE  npn13G2  Nx=10
XR4h  S4h VEE VEE       rppd     w=10.9u l=0.5u
XQ4i  E3  VB3 S4i  VEE  npn13G2  Nx=10
XR4i  S4i VEE VEE       rppd     w=10.9u l=0.5u
XQ4j  E3  VB3 S4j  VEE  npn13G2  Nx=10
XR4j  S4j VEE VEE       rppd     w=10.9u l=0.5u
XQ4k  E3  VB3 S4k  VEE  npn13G2  Nx=10
XR4k  S4k VEE VEE       rppd     w=10.9u l=0.5u
XQ4l  E3  VB3 S4l  VEE  npn13G2  Nx=10
XR4l  S4l VEE VEE       rppd     w=10.9u l=0.5u
XQ4m  E3  VB3 S4m  VEE  npn13G2  Nx=10
XR4m  S4m VEE VEE       rppd     w=10.9u l=0.5u
XQ4n  E3  VB3 S4n  VEE  npn13G2  Nx=10
XR4n  S4n VEE VEE       rppd     w=10.9u l=0.5u
XQ4o  E3  VB3 S4o  VEE  npn13G2  Nx=10
XR4o  S4o VEE VEE       rppd     w=10.9u l=0.5u
XQ4p  E3  VB3 S4p  VEE  npn13G2  Nx=10
XR4p  S4p VEE VEE       rppd     w=10.9u l=0.5u
XQ4q  E3  VB3 S4q  VEE  npn13G2  Nx=10
XR4q  S4q VEE VEE       rppd     w=10.9u l=0.5u
XQ4r  E3  VB3 S4r  VEE  npn13G2  Nx=10
XR4r  S4r VEE VEE       rppd     w=10.9u l=0.5u
XQ4s  E3  VB3 S4s  VEE  npn13G2  Nx=10
XR4s  S4s VEE VEE       rppd     w=10.9u l=0.5u
XQ4t  E3  VB3 S4t  VEE  npn13G2  Nx=10
XR4t  S4t VEE VEE       rppd     w=10.9u l=0.5u
XQ4u  E3  VB3 S4u  VEE  npn13G2  Nx=10
XR4u  S4u VEE VEE       rppd     w=10.9u l=0.5u
XQ4v  E3  VB3 S4v  VEE  npn13G2  Nx=10
XR4v  S4v VEE VEE       rppd     w=10.9u l=0.5u
XQ4w  E3  VB3 S4w  VEE  npn13G2  Nx=10
XR4w  S4w VEE VEE       rppd     w=10.9u l=0.5u
XQ4x  E3  VB3 S4x  VEE  npn13G2  Nx=10
XR4x  S4x VEE VEE       rppd     w=10.9u l=0.5u


.ends follower
