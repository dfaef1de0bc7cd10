*----------------------------------------------------------------------------
* pins.sp  an RF pad with the kit's 2 kV ESD pair
*----------------------------------------------------------------------------
* The kit's bondpad is an empty placeholder, so the pad's capacitance is
* estimated from the kit's Magic layer values (TopMetal2 to substrate:
* 3.233 aF/um2 and 31.175 aF/um of edge). The kit's pad is an 80 um octagon
* on TopMetal2 alone: 5302 um2 and 265 um of edge give 25.4 fF. Its 50 um x
* 10 um TopMetal2 lead to the coil adds 5.3 fF, so the pad is 31 fF.
* ESD: diodevdd_2kv from the pad to VCC and diodevss_2kv from VEE to the pad,
* about 20 fF and 33 fF with the pad at 0 V and VCC at 1.8 V (kit's cards).

.subckt rf_pin PAD VCC VEE pad_c=31f
Cpad  PAD  VEE             {pad_c}       $ 80 um octagon and its lead
XDup  VCC  PAD  VEE  diodevdd_2kv        $ pad to VCC, 2 kV HBM
XDdn  VCC  PAD  VEE  diodevss_2kv        $ VEE to pad, 2 kV HBM
.ends rf_pin
