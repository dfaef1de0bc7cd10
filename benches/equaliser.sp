ouruwb equaliser
*----------------------------------------------------------------------------
* equaliser.sp  delay of the output network, with and without the all-pass
*----------------------------------------------------------------------------
.include ../cells/board.sp
.include ../cells/equaliser.sp
.param vdd=1.8

VCC   VCC  0  {vdd}

*-- ports 1 to 2: core's RFOUT to the pad through the all-pass ---------------
V1    A    0  dc 0 ac 1 portnum 1 z0 50
V2    B    0  dc 0 ac 0 portnum 2 z0 50
Xeq   A    EQO EQC EQG             equaliser
Xcoil A    EQO EQC EQG B 0         equaliser_coils
Xpad  B    VCC 0  rf_pin

*-- ports 3 to 4: the route and pad that the all-pass replaced ---------------
V3    C    0  dc 0 ac 0 portnum 3 z0 50
V4    D    0  dc 0 ac 0 portnum 4 z0 50
Xrt   C    D  route  L=50p  R=55m
Xpad2 D    VCC 0  rf_pin

.control
sp lin 121 3e9 9e9
wrdata equaliser.txt s_2_1 s_4_3 s_1_1
.endc
.end
