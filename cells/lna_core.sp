* lna_core: the four blocks of ouruwb wired; the three coils stay outside on N1, E1 and LP
* ouruwb architecture, Blocks
*
* RFIN   RF input, 50 ohm source, DC blocked
* RFOUT  RF output into 50 ohm, DC blocked
* VCC    supply, 1.62 < 1.80 < 1.98 V
* GND    ground and substrate
* IREF   bias reference current in: 0.50 mA*T/300.15 K +-5 %, PTAT
* N1     L1 coil terminal (T's shunt arm)
* E1     Le coil terminal (Q1's emitter degeneration)
* LP     Lp coil terminal (shunt-peaking load)
.include hpf.sp
.include cascode.sp
.include follower.sp
.include bias.sp
.subckt lna_core RFIN RFOUT VCC GND IREF N1 E1 LP
Xhpf RFIN N1 B1 hpf                              $ T high-pass into Q1's base
Xcas B1 E1 LP OUT VCC GND cascode                $ gain stage
Xfol OUT VB3 RFOUT VCC GND follower              $ 50 ohm driver
Xbias IREF B1 VB3 GND bias                       $ PTAT mirror to Q1 and Q4
.ends lna_core
