ouruwb sparams: S11, S21, S22 and mu from 0.1 to 30 GHz, 50 ohm ports
* Bench for the rows peak_s21, peak_s21_mismatch, flatness, s11, rejection_1g8 and mu
* (ouruwb specification, Binding rows; architecture, Benches). The deck solves the operating point
* (no transient fallback), prints Q1's current and checks it against 10 x IREF, runs .sp and writes
* sparams.txt; benches/sparams_post.py derives the RF figures with scikit-rf.
* Prints: ic1_ma, iref_ma, ic1_ratio, bias_ok (1 when Q1 is within 10 % of 10 x IREF); the post prints
* peak_s21_db f_peak_ghz flat_db s11_max_db s22_max_db rej_1g8_db mu_min f_mu_min_ghz.
.include ../cells/lna.sp
.param vdd=1.8

VCC VCC 0 {vdd}
BIREF VCC IREF I = {0.5m*(temper+273.15)/300.15}   $ the IP's reference input: PTAT, from VCC
VIN RFIN 0 dc 0 ac 1 portnum 1 z0 50                $ port 1, 50 ohm
VOUT RFOUT 0 dc 0 ac 0 portnum 2 z0 50              $ port 2, 50 ohm
XDUT RFIN RFOUT VCC 0 IREF lna

.control
optran 1 1 1 0 0 0
op
* Q1's emitter current: the current in the Le coil's series R (outside the core, so its name holds)
let ic1 = @r.xdut.xle.r1[i]
let iref = @biref[i]
let r = floor(ic1*1e5+0.5)/100
echo "ic1_ma = $&r"
let r = floor(iref*1e5+0.5)/100
echo "iref_ma = $&r"
let r = floor(ic1/iref*100+0.5)/100
echo "ic1_ratio = $&r"
let biasok = 0
if abs(ic1/iref/10 - 1) < 0.1
  let biasok = 1
end
echo "bias_ok = $&biasok"
if biasok = 0
  echo "Error: Q1's current is not within 10 % of 10 x IREF, so the operating point failed; no figure of this run stands"
end
sp dec 100 1e8 3e10
wrdata sparams.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
