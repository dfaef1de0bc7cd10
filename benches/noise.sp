ouruwb noise: noise figure from .noise across 3.5 to 8.5 GHz
* Bench for the row nf (ouruwb specification, Binding rows; architecture, Benches).
* The 50 ohm source resistor is noiseless (noisy=0) and the post adds the source's own 4kT0Rs at
* T0 = 290 K: F = 1 + inoise^2/(4 k T0 Rs) (benches/rfpost.py). The 50 ohm load is noiseless too, as in
* a two-port's noise figure. The deck checks Q1's bias first; benches/noise_post.py prints
* nf_max_db, nf_min_db, f_nf_max_ghz.
.include ../cells/lna.sp
.param vdd=1.8

VCC VCC 0 {vdd}
BIREF VCC IREF I = {0.5m*(temper+273.15)/300.15}   $ the IP's reference input: PTAT, from VCC
VSRC SRC 0 dc 0 ac 1                                $ the source's open-circuit voltage
RSRC SRC RFIN 50 noisy=0                            $ source resistance; its noise is added by the post
RLOAD RFOUT 0 50 noisy=0                            $ 50 ohm load, not part of the amplifier's noise
XDUT RFIN RFOUT VCC 0 IREF lna

.control
optran 1 1 1 0 0 0
op
* Q1's emitter current: the current in the Le coil's series R (outside the core, so its name holds)
let ic1 = @r.xdut.xle.r1[i]
let iref = @biref[i]
let r = floor(ic1*1e5+0.5)/100
echo "ic1_ma = $&r"
let biasok = 0
if abs(ic1/iref/10 - 1) < 0.1
  let biasok = 1
end
echo "bias_ok = $&biasok"
if biasok = 0
  echo "Error: Q1's current is not within 10 % of 10 x IREF, so the operating point failed; no figure of this run stands"
end
noise v(rfout) vsrc lin 51 3.5e9 8.5e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
