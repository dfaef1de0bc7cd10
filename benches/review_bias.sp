ouruwb review_bias: Q1's mirror, the follower's sink, and Q4's VCE with IREF off
* Block deck for cells/bias.sp and cells/follower.sp (architecture, Blocks table; DR5, DR6, DR7).
* Live circuit at the run's corner: bias + a stand-in for Q1 (16 separate npn13G2 Nx=10, emitters to GND
* through 1.13 ohm = Le's series R, collectors held at 0.7 V) + the follower with OUT at VCC - 30 mV and
* RFOUT in 50 ohm; IREF = 0.5 mA*T/300.15 K from VCC.
* Off circuit (a second copy, own nodes): VCC = 1.98 V, IREF = 0 (the chip's PTAT source off), so Q4 is
* off and Q3's base is at VCC; solved by two more op analyses at 85 C and -40 C (option temp).
* Every op is a DC operating point: optran's transient fallback is switched off, so an op that does not
* converge prints no figure and the bench fails.
* The temperature is the run's (signoff's header; 27 C by hand); vdd below is a default for hand runs.
* Prints: ic1_ma ic3_ma ic4_ma iref_ma ratio1 ratio4 vb1_v vx_v vce_qref_v vce_q3_v vce_q4_v
*         p_bias_fol_mw (VCC's power into bias and follower), vce_q4_off_hot_v (85 C),
*         vce_q4_off_cold_v (-40 C), vce_q4_off_v (the larger)
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../cells/bias.sp
.include ../cells/follower.sp
.param vdd=1.8

* ---- live circuit ----
VCC VCC 0 {vdd}
BIREF VCC X_IREF I = {0.5m*(temper+273.15)/300.15}
XBIAS X_IREF B1 VB3 0 bias
VC1 C1 0 0.7                                 $ Q1's collector held below the cascode device
RE1 E1 0 1.13                                $ Le's series R (0.3 nH, Q = 10 at 6 GHz)
XQ1a C1 B1 E1 0 npn13G2 Nx=10
XQ1b C1 B1 E1 0 npn13G2 Nx=10
XQ1c C1 B1 E1 0 npn13G2 Nx=10
XQ1d C1 B1 E1 0 npn13G2 Nx=10
XQ1e C1 B1 E1 0 npn13G2 Nx=10
XQ1f C1 B1 E1 0 npn13G2 Nx=10
XQ1g C1 B1 E1 0 npn13G2 Nx=10
XQ1h C1 B1 E1 0 npn13G2 Nx=10
XQ1i C1 B1 E1 0 npn13G2 Nx=10
XQ1j C1 B1 E1 0 npn13G2 Nx=10
XQ1k C1 B1 E1 0 npn13G2 Nx=10
XQ1l C1 B1 E1 0 npn13G2 Nx=10
XQ1m C1 B1 E1 0 npn13G2 Nx=10
XQ1n C1 B1 E1 0 npn13G2 Nx=10
XQ1o C1 B1 E1 0 npn13G2 Nx=10
XQ1p C1 B1 E1 0 npn13G2 Nx=10
VOFS VCC OUT 30m                             $ cascode load's DC drop: OUT = VCC - 30 mV
VM3 VCC VCC3 0                               $ probe: Q3's collector current
XFOL OUT VB3 RFOUT VCC3 0 follower
RL RFOUT 0 50                                $ the 50 ohm load

* ---- off circuit: VCC 1.98 V, IREF = 0 (nothing feeds XO); Q1's stand-in is left out, it carries nothing
VCCO VCCO 0 1.98
XBIASO XO B1O VB3O 0 bias
XFOLO VCCO VB3O RFOUTO VCCO 0 follower      $ OUT at VCC: the cascode's load carries no current
RLO RFOUTO 0 50

.nodeset v(xfol.e3)=0.9 v(xfolo.e3)=1.3       $ start Newton near the answer (E3 live, E3 off)

.control
* no transient fallback (step 0 switches optran off): an op that fails prints no figure
optran 1 1 1 0 0 0
destroy all
op
let ic1   = -i(VC1)
let ic3   = i(VM3)
let iref  = @biref[i]
let ie3   = ic3 + i(VOFS)
* Q4 = Q3's emitter current less R_bl3's 46 uA (its +-10 % is 0.1 % of ic4)
let ic4   = ie3 - v(xfol.e3)/20k
let r = floor(ic1*1e5+0.5)/100
echo "ic1_ma = $&r"
let r = floor(ic3*1e5+0.5)/100
echo "ic3_ma = $&r"
let r = floor(ic4*1e5+0.5)/100
echo "ic4_ma = $&r"
let r = floor(iref*1e5+0.5)/100
echo "iref_ma = $&r"
let r = floor(ic1/iref*100+0.5)/100
echo "ratio1 = $&r"
let r = floor(ic4/iref*100+0.5)/100
echo "ratio4 = $&r"
let r = floor(v(B1)*100+0.5)/100
echo "vb1_v = $&r"
let r = floor(v(X_IREF)*100+0.5)/100
echo "vx_v = $&r"
let r = floor((v(X_IREF)-v(xbias.er))*100+0.5)/100
echo "vce_qref_v = $&r"
let r = floor((v(VCC)-v(xfol.e3))*100+0.5)/100
echo "vce_q3_v = $&r"
let r = floor((v(xfol.e3)-v(xfol.s4a))*100+0.5)/100
echo "vce_q4_v = $&r"
let r = floor(v(VCC)*(ic3 + i(VOFS) + iref)*1e4+0.5)/10
echo "p_bias_fol_mw = $&r"
* IREF = 0, VCC = 1.98 V: the off circuit, hot (Vbe3 lowest, E3 highest) and cold
destroy all
option temp=85
op
let vhot = v(xfolo.e3) - v(xfolo.s4a)
let r = floor(vhot*100+0.5)/100
echo "vce_q4_off_hot_v = $&r"
set vhot = $&vhot
destroy all
option temp=-40
op
let vcold = v(xfolo.e3) - v(xfolo.s4a)
let r = floor(vcold*100+0.5)/100
echo "vce_q4_off_cold_v = $&r"
let vhot = $vhot
let r = floor(max(vhot, vcold)*100+0.5)/100
echo "vce_q4_off_v = $&r"
.endc
.end
