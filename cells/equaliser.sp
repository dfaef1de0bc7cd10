*----------------------------------------------------------------------------
* equaliser.sp  all-pass capacitors behind RFOUT
*----------------------------------------------------------------------------
* A constant-resistance bridged T in 50 ohm between RFOUT and the pad, whose
* coils lie off the core: arms 0.69 nH from RFOUT to a tap and on to EQO, and
* from the tap 0.23 nH (coil and routes) to EQC. As a T-coil of k = -0.25,
* C = 0.55 pF (0.50 pF drawn, below) and C_b = C (1 - k) / (4 (1 + k)). It adds about 54 ps more
* delay at 8.5 GHz than at 3.5 GHz, against the T's fall.

.subckt equaliser RFOUT EQO EQC EQG

*-- bridge and shunt ----------------------------------------------------------
* C_b is 10 % under the formula, for its 100 pH of route to the coils.
XCb   EQO   RFOUT cap_cmim w=11.67u l=11.67u   $ C_b 0.21 pF; bottom plate on RFOUT, as C_out's
* C sits 8 % under the formula's 0.55 pF: at 0.55 pF a C 10 % high took the
* flatness at ss to 3.04 dB, since C lifts the gain near 6 GHz and not at the
* band's edges; at 0.50 pF the flatness stays within 3 dB at every corner with
* C 10 % either way (Design failures, entry 61).
XCs   EQC   EQG  cap_cmim  w=18.3u  l=18.3u    $ C 0.50 pF; returns on its own pin, not the core's VEE

.ends equaliser
