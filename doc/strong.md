# ouruwb under strong echoes: records beyond CI

## 1. What was run

An impulse radar's close echoes are pulses with edges of a fraction of a nanosecond. CI holds two
locked rows for them, vce_overdrive (a 6 GHz tone rising over 0.2 ns from a zero crossing, every peak
read from the first cycle) and vce_pulse (four Gaussian monocycles centred at 6 GHz, one every 5 ns,
peak EMF of a −10 and a 0 dBm tone), and the own row recovery_ns (a 0 dBm, 5 ns burst). This record
adds what CI does not run, once, on the extraction of the drawn core with its pads, ESD pairs, coils
and routes, at the six corners of the configuration, on a copy of the tree of dc9f7b9 (the circuit
of the margin change: C_hf 0.49 pF with R_hf 14 Ω, R_d 211 Ω, L1 1.55 nH, Lin 0.42 nH, the all-pass
shunt C at 0.50 pF, Qref as sixteen Nx=1 units):

    make strong         # on a copy of the tree of dc9f7b9
    make convergence    # its default corners ff_slowrc,ss_cold and steps 128, 256, 512, on the same tree

`make strong` runs four sweeps: the pulse bench with every monocycle turned over (`--at
polarity=-1`), the overdrive bench at 3.5 and 8.5 GHz (`--at fsig=3.5e9,8.5e9`), the bench
train_recovery (the recovery bench's −40 dBm, 4 GHz probe with a train of four 0 dBm monocycles in
place of the burst) and the bench blocker (a −40 dBm probe at 6 GHz under a CW blocker at 3.5 GHz from
−30 to −10 dBm). All figures below are **extracted**. Both targets ended with rc 0, every bias check
passed (bias_ok = 1 in all 96 runs), every pulse and overdrive run read tran_ok = 1, and no log holds
a "gave no value", "not measured" or ngspice line; the logs do show rows missed at 0 dBm
(vce_overdrive in the band sweep and in the convergence run, vce_pulse in the convergence run), which
these runs are made to show. The figures of CI's own rows are
in the README's table (`make check` of c515ec0, the same circuit); this record names that run where it
compares with them. The previous run of this record was on the tree of 960ee0e, before the margin
change.

## 2. Time step

The pulse and overdrive benches step at 1/128 of a 6 GHz cycle (1.30 ps), trapezoidal. The table
gives each figure at that step, at half and at a quarter of it, at ff_slowrc (the highest −10 dBm
figures in `make check` of c515ec0, 1.32 V for the tone and 1.288 V for the pulses) and at ss_cold
(the highest 0 dBm figures there, 1.623 and 1.53 V). VCE of any npn13G2, V:

| bench, level, corner | 1.30 ps | 0.65 ps | 0.33 ps |
|---|---|---|---|
| overdrive, −10 dBm, ff_slowrc | 1.320 | 1.319 | 1.319 |
| overdrive, 0 dBm, ff_slowrc | 1.556 | 1.567 | 1.599 |
| pulse, −10 dBm, ff_slowrc | 1.288 | 1.288 | 1.288 |
| pulse, 0 dBm, ff_slowrc | 1.486 | 1.472 | 1.463 |
| overdrive, −10 dBm, ss_cold | 1.304 | 1.303 | 1.303 |
| overdrive, 0 dBm, ss_cold | 1.623 | 1.647 | 1.692 |
| pulse, −10 dBm, ss_cold | 1.203 | 1.203 | 1.203 |
| pulse, 0 dBm, ss_cold | 1.530 | 1.536 | 1.550 |

At the bench's own step every figure is the one `make check` of c515ec0 gave. At −10 dBm, the rated
level, every figure is still converged to within 1 mV: the two tones move by 1 mV from the first to
the second step and not at all after, the pulses not at all. At 0 dBm the figures move by up to
0.069 V (overdrive, ss_cold, rising with finer steps; 0.043 V at ff_slowrc) and up to 0.023 V
(pulse, ff_slowrc, falling; at ss_cold the pulses rise by 0.020 V). So the 0 dBm figures, which stand
pending above 1.5 V, are still known only to about ±0.07 V, as on the circuit of 960ee0e (0.07 and
0.03 V there). The 0 dBm tone misses 1.5 V at every step at both corners, and so do the 0 dBm pulses
at ss_cold (1.530 to 1.550 V); the 0 dBm pulses at ff_slowrc stay under it at every step (1.486 to
1.463 V), where the circuit of 960ee0e read 1.504 V at the bench's step. The datasheet's rating stays
at −10 dBm.

## 3. Pulses turned over

The pulse bench with every monocycle's sign turned over (`--at polarity=-1`), VCE of any npn13G2, V:

| level | tt | ss | ss_cold | ff | ff_slowrc | x_slowhbt_fastrc_hot |
|---|---|---|---|---|---|---|
| −10 dBm | 1.138 | 1.116 | 1.159 | 1.274 | 1.283 | 1.092 |
| 0 dBm | 1.339 | 1.248 | 1.41 | 1.424 | 1.444 | 1.22 |

Turned over, the pulses meet 1.5 V at every corner at both levels, 1.444 V at worst (0 dBm,
ff_slowrc), and read lower than the upright train of vce_pulse at every corner and level (`make
check` of c515ec0: 1.288 and 1.486 V at ff_slowrc, 1.53 V at ss_cold at 0 dBm). On the circuit of
960ee0e the worst was 1.455 V, at the same corner.

## 4. Tones at the band's edges

The overdrive bench at 3.5 and 8.5 GHz. The first figure is the whole record's (from the first cycle),
the second the settled peaks over its last 5 ns. VCE of any npn13G2, V:

| tone | tt | ss | ss_cold | ff | ff_slowrc | x_slowhbt_fastrc_hot |
|---|---|---|---|---|---|---|
| 3.5 GHz, −10 dBm | 1.202 (1.163) | 1.173 (1.124) | 1.264 (1.21) | 1.289 (1.286) | 1.291 (1.289) | 1.149 (1.116) |
| 3.5 GHz, 0 dBm | 1.809 (1.491) | 1.874 (1.51) | 1.9 (1.512) | 1.647 (1.385) | 1.712 (1.405) | 1.801 (1.534) |
| 8.5 GHz, −10 dBm | 1.177 (1.172) | 1.124 (1.018) | 1.188 (1.05) | 1.299 (1.29) | 1.302 (1.294) | 1.097 (1.007) |
| 8.5 GHz, 0 dBm | 1.34 (1.263) | 1.267 (1.135) | 1.401 (1.082) | 1.426 (1.307) | 1.418 (1.309) | 1.256 (1.153) |

At −10 dBm every tone meets 1.5 V at every corner, 1.302 V at worst (8.5 GHz, ff_slowrc). At 0 dBm
the 8.5 GHz tone meets it too (1.426 V at worst, ff), but a 3.5 GHz tone reads up to 1.9 V in its
first cycles (ss_cold) and up to 1.534 V settled (x_slowhbt_fastrc_hot); settled, it passes 1.5 V
at ss, ss_cold and x_slowhbt_fastrc_hot. On the circuit of 960ee0e the same tone read 1.907 V and
1.526 V at worst; the margin change moved every figure of this table by 0.034 V or less, most of
them up. 0 dBm is above the rating.

## 5. Gain recovery after a 0 dBm pulse train

The bench train_recovery reads the probe's gain through a sliding 1 ns Hann window, and gives the time
from the last monocycle's end until the gain stays within 1 dB of its value before the train. It also
reads Q1, Q2 and Q_f over the whole record, the last pulse's trailing edge included:

| corner | recovery (ns) | probe gain (dB) | Q1 (V) | Q2 (V) | Q_f (V) |
|---|---|---|---|---|---|
| tt | 6.01 | 10.67 | 1.06 | 1.46 | 1.198 |
| ss | 2.96 | 10.07 | 0.909 | 1.419 | 1.045 |
| ss_cold | 8.37 | 10.2 | 0.806 | 1.538 | 0.951 |
| ff | 8.16 | 11.16 | 1.209 | 1.472 | 1.316 |
| ff_slowrc | 11.14 | 11.75 | 1.197 | 1.48 | 1.326 |
| x_slowhbt_fastrc_hot | 2.28 | 9.3 | 0.913 | 1.414 | 1.044 |

The recovery row's own limit is 20 ns; every corner recovers within it, 11.14 ns at worst
(ff_slowrc), against 16.29 ns after CI's 5 ns burst at the same corner (`make check` of c515ec0).
Each corner recovers 0.12 to 0.23 ns later than on the circuit of 960ee0e (11.02 ns at worst there),
and its probe gain is 0.17 to 0.27 dB higher. Q2 reads within 0.01 V of the highest VCE under the
pulse bench's upright train (vce_pulse at 0 dBm, pending) and, like it, passes 1.5 V only at ss_cold
(1.538 V here, 1.53 V in `make check` of c515ec0).

## 6. Gain under a CW blocker at 3.5 GHz

The bench blocker reads the gain of a −40 dBm probe at 6 GHz before a blocker at 3.5 GHz (3 to 5 ns)
and under it (30 to 40 ns, after the bias has moved). The table gives the gain lost, dB, and in
brackets Q1's mean current under the blocker against before it (+ is a rise):

| blocker | tt | ss | ss_cold | ff | ff_slowrc | x_slowhbt_fastrc_hot |
|---|---|---|---|---|---|---|
| −30 dBm | 0.07 (+0.7 %) | 0.05 (+0.3 %) | 0.11 (+1.1 %) | 0.12 (+1.5 %) | 0.12 (+1.5 %) | 0.05 (+0.4 %) |
| −25 dBm | 0.23 (+2.3 %) | 0.17 (+1.1 %) | 0.38 (+3.4 %) | 0.42 (+4.7 %) | 0.43 (+4.7 %) | 0.16 (+1.1 %) |
| −20 dBm | 0.96 (+6.6 %) | 0.61 (+3.3 %) | 1.88 (+8.8 %) | 2.2 (+10.9 %) | 2.37 (+10.5 %) | 0.57 (+3.5 %) |
| −15 dBm | 5.21 (+8.4 %) | 3.14 (+7.4 %) | 8.13 (−0.7 %) | 8.81 (+0.1 %) | 9.1 (−5.0 %) | 2.83 (+8.4 %) |
| −10 dBm | 12.06 (−7.1 %) | 9.94 (−2.8 %) | 13.72 (−14.8 %) | 14.33 (−10.1 %) | 14.14 (−18.8 %) | 9.2 (+3.5 %) |

Up to −25 dBm the gain lost stays under 0.5 dB at every corner (0.43 dB at worst, ff_slowrc). Above
that the blocker compresses the amplifier: 2.37 dB lost at worst at −20 dBm and 9.1 dB at −15 dBm
(both ff_slowrc), and 14.33 dB at −10 dBm (ff). These are 0.2 to 0.5 dB more than on the circuit of
960ee0e (2.17, 8.82 and 13.83 dB at worst), whose gain was lower. Q1's mean current rises by up to
10.9 % up to −20 dBm (Q1's own rectification) and falls by up to 18.8 % at −10 dBm (ff_slowrc),
where the slow detector pulls B1 down. At −15 dBm and ff_slowrc, where the review found a 21 % fall
(finding U6, with four detector units on B1), it falls by 5.0 % (1.8 % on the circuit of 960ee0e).
