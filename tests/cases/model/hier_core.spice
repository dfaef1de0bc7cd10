* schematic core, cut down to the load
.subckt cascode B1 E1 LP OUT VCC VEE
XQ2a OUT B2Q C1 VEE npn13G2 nx=10
XRL OUT LP VEE rsil w=8u l=11.87u
XRd OUT VCC VEE rppd w=2u l=1.24u
XR1 VCC B2 VEE rppd w=1u l=4.6u
.ends cascode
.subckt lna_core_probed RFIN RFOUT VCC VEE IREF N1 E1 LP out
XCAS B1 E1 LP OUT VCC VEE cascode
.ends lna_core_probed
