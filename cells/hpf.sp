*----------------------------------------------------------------------------
* hpf.sp  third-order T high-pass into Q1's base
*----------------------------------------------------------------------------
* C2 of the T is Cext in series with Q1's own input capacitance, and L1 sits
* off the core on N1. The T was fitted against the simulated impedance at B1,
* which Cbc's Miller shunt holds well under 2*pi*fT*Le.

.subckt hpf RFIN N1 B1 VEE

*-- series arms ----------------------------------------------------------------
XC1    N1   RFIN cap_cmim  w=27.7u l=27.7u   $ C1 1.16 pF, with L1 sets the edge
XCext  BX   N1   cap_cmim  w=47.3u l=47.3u   $ Cext 3.37 pF, blocks B1's bias from L1
* Bottom plates (Metal5) face away from B1. C1's sits on RFIN, where the 50 ohm
* source swamps it, since on N1 it would resonate with L1 near 15 GHz.

*-- base stopper ----------------------------------------------------------------
* The emitter's wiring capacitance turns E1 capacitive above its resonance with
* Le near 33 GHz, and Q1's input then shows negative resistance. R_stop holds
* the input's real part positive there, so mu stays above 1.
XRsta  BX   B1   VEE  rppd  w=14.3u l=0.5u    $ 1 of 4 in parallel, R_stop 3.5 ohm
XRstb  BX   B1   VEE  rppd  w=14.3u l=0.5u
XRstc  BX   B1   VEE  rppd  w=14.3u l=0.5u
XRstd  BX   B1   VEE  rppd  w=14.3u l=0.5u

.ends hpf
