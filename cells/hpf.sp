*----------------------------------------------------------------------------
* hpf.sp  third-order T high-pass into Q1's base
*----------------------------------------------------------------------------
* C2 of the T is Cext in series with Q1's own input capacitance, and L1 sits
* off the core on N1. The T was fitted against the simulated impedance at B1,
* which Cbc's Miller shunt holds well under 2*pi*fT*Le.

.subckt hpf RFIN N1 B1 VEE

*-- series arms ----------------------------------------------------------------
XC1    N1   RFIN cap_cmim  w=27.7u l=27.7u   $ C1 1.16 pF, with L1 sets the edge
XCext  B1   N1   cap_cmim  w=47.3u l=47.3u   $ Cext 3.37 pF, blocks B1's bias from L1
* Bottom plates (Metal5) face away from B1. C1's sits on RFIN, where the 50 ohm
* source swamps it, since on N1 it would resonate with L1 near 15 GHz.

*-- wire loads -----------------------------------------------------------------
Cw_rfin  RFIN VEE  3f                        $ 20 um TopMetal2 from the edge
Cw_n1    N1   VEE  4f                        $ 40 um Metal5 strap to the N1 edge pin
Cp_c1    RFIN VEE  11.5f                     $ C1 bottom plate, 15 aF/um2
Cp_cext  N1   VEE  33.6f                     $ Cext bottom plate, 15 aF/um2
Cw_b1    B1   VEE  3f                        $ Cext top plate riser

.ends hpf
