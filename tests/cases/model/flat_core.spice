* flat core as an extraction writes it, cut down to the load
.subckt lna_core_probed RFIN RFOUT VCC VEE IREF N1 E1 LP out
X2 LP out VEE rsil l=11.87u w=8u
X3 VCC out VEE rppd l=1.24u w=2u b=0
X7 net_1 net_2 VEE rppd l=11.4u w=1u b=0
X71 xcas_c1 b1 E1 VEE npn13g2 nx=10
Xfol_XQ3 VCC out xfol_e3 VEE npn13g2 nx=10
.ends lna_core_probed
