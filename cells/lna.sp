* lna: ouruwb with its three coils (lumped, Q = 10 at 6 GHz, off the drawn core)
* ouruwb architecture, Blocks
*
* RFIN   RF input, 50 ohm source
* RFOUT  RF output, 50 ohm load
* VCC    supply, 1.62 < 1.80 < 1.98 V
* GND    ground
* IREF   bias reference current in: 0.50 mA*T/300.15 K +-5 %, PTAT
.include coil.sp
.include lna_core.sp
.subckt lna RFIN RFOUT VCC GND IREF
Xcore RFIN RFOUT VCC GND IREF N1 E1 LP lna_core
XL1 N1 GND coil L=1.53n                          $ T's shunt L1: with C1 and C2 sets the 3.3 GHz ripple edge
XLe E1 GND coil L=0.3n                           $ Le: real part at B1 ~ 50 ohm with Q1's fT (DR1)
XLp VCC LP coil L=2.5n                           $ Lp: rising load offsets gm's fT/f fall (DR2)
.ends lna
