*----------------------------------------------------------------------------
* equaliser.sp  all-pass capacitors behind RFOUT
*----------------------------------------------------------------------------
* A constant-resistance bridged T in 50 ohm between RFOUT and the pad, whose
* coils lie off the core: arms 0.69 nH from RFOUT to a tap and on to EQO, and
* from the tap 0.23 nH (coil and routes) to EQC. As a T-coil of k = -0.25,
* C = 0.55 pF and C_b = C (1 - k) / (4 (1 + k)). It adds about 54 ps more
* delay at 8.5 GHz than at 3.5 GHz, against the T's fall.

.subckt equaliser RFOUT EQO EQC EQG

*-- bridge and shunt ----------------------------------------------------------
* C_b is 10 % under the formula, for its 100 pH of route to the coils.
XCb   EQO   RFOUT cap_cmim w=11.67u l=11.67u   $ C_b 0.21 pF; bottom plate on RFOUT, as C_out's
XCs   EQC   EQG  cap_cmim  w=19.1u  l=19.1u    $ C 0.55 pF; returns on its own pin, not the core's VEE

.ends equaliser
