* small core for the wired bench's tests, in the extraction's form
.subckt lna_core RFIN RFOUT VCC VEE IREF N1 E1 LP
X0 c1 b1 E1 VEE npn13g2 nx=10
X1 c1 b1 E1 VEE npn13g2 nx=10
X2 b1 bx VEE rppd l=0.5u w=14.3u b=0
X3 bx b1 VEE rppd l=0.5u w=14.3u b=0
X4 VEE VEE VEE VEE npn13g2 nx=10
X5 E1 b2 cap_cmim l=17.6u w=17.6u
X6 VCC c1 VEE rppd l=4.6u w=1u b=0
Cw0 b1 VEE 1e-15
Cw1 E1 VEE 2e-15
Rfloat0 bx 0 1e15
.ends lna_core
