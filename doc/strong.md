# ouruwb under strong echoes: records beyond CI

## 1. What was run

An impulse radar's close echoes are pulses with edges of a fraction of a nanosecond. CI holds two
locked rows for them, vce_overdrive (a 6 GHz tone rising over 0.2 ns from a zero crossing, every peak
read from the first cycle) and vce_pulse (four Gaussian monocycles centred at 6 GHz, one every 5 ns,
peak EMF of a −10 and a 0 dBm tone), and the own row recovery_ns (a 0 dBm, 5 ns burst). This record
adds what CI does not run, once, on the extraction of the drawn core with its pads, ESD pairs, coils
and routes, at the six corners of the configuration:

    make strong         # on the tree of 960ee0e
    make convergence    # CONV_CORNER=ff_slowrc, then CONV_CORNER=ss_cold, on the same tree

`make strong` runs four sweeps: the pulse bench with every monocycle turned over (`--at
polarity=-1`), the overdrive bench at 3.5 and 8.5 GHz (`--at fsig=3.5e9,8.5e9`), the bench
train_recovery (the recovery bench's −40 dBm, 4 GHz probe with a train of four 0 dBm monocycles in
place of the burst) and the bench blocker (a −40 dBm probe at 6 GHz under a CW blocker at 3.5 GHz from
−30 to −10 dBm). All figures below are **extracted**. Every bias check passed. The figures of
CI's own rows are in the README's table (`make check` of 960ee0e).

## 2. Time step

The pulse and overdrive benches step at 1/128 of a 6 GHz cycle (1.30 ps), trapezoidal. The table
gives each figure at that step, at half and at a quarter of it, at ff_slowrc (the highest −10 dBm
figures) and at ss_cold (the highest 0 dBm figures). VCE of any npn13G2, V:

| bench, level, corner | 1.30 ps | 0.65 ps | 0.33 ps |
|---|---|---|---|
| overdrive, −10 dBm, ff_slowrc | 1.315 | 1.315 | 1.315 |
| overdrive, 0 dBm, ff_slowrc | 1.604 | 1.613 | 1.646 |
| pulse, −10 dBm, ff_slowrc | 1.282 | 1.282 | 1.282 |
| pulse, 0 dBm, ff_slowrc | 1.504 | 1.486 | 1.471 |
| overdrive, −10 dBm, ss_cold | 1.292 | 1.292 | 1.291 |
| overdrive, 0 dBm, ss_cold | 1.652 | 1.676 | 1.719 |
| pulse, −10 dBm, ss_cold | 1.187 | 1.187 | 1.187 |
| pulse, 0 dBm, ss_cold | 1.533 | 1.539 | 1.552 |

At −10 dBm, the rated level, every figure is converged to within 1 mV. At 0 dBm the figures move by up
to 0.07 V (overdrive, ss_cold, rising with finer steps) and up to 0.03 V (pulse, ff_slowrc, falling):
the 0 dBm figures, which stand pending above 1.5 V, are known only to about ±0.07 V, and the
datasheet's rating stays at −10 dBm.

## 3. Pulses turned over

The pulse bench with every monocycle's sign turned over (`--at polarity=-1`), VCE of any npn13G2, V:

| level | tt | ss | ss_cold | ff | ff_slowrc | x_slowhbt_fastrc_hot |
|---|---|---|---|---|---|---|
| −10 dBm | 1.126 | 1.108 | 1.133 | 1.266 | 1.276 | 1.082 |
| 0 dBm | 1.325 | 1.218 | 1.397 | 1.427 | 1.455 | 1.186 |

## 4. Tones at the band's edges

The overdrive bench at 3.5 and 8.5 GHz. The first figure is the whole record's (from the first cycle),
the second the settled peaks over its last 5 ns. VCE of any npn13G2, V:

| tone | tt | ss | ss_cold | ff | ff_slowrc | x_slowhbt_fastrc_hot |
|---|---|---|---|---|---|---|
| 3.5 GHz, −10 dBm | 1.191 (1.154) | 1.169 (1.107) | 1.259 (1.205) | 1.284 (1.281) | 1.287 (1.284) | 1.138 (1.098) |
| 3.5 GHz, 0 dBm | 1.797 (1.492) | 1.866 (1.51) | 1.907 (1.518) | 1.64 (1.386) | 1.708 (1.402) | 1.781 (1.526) |
| 8.5 GHz, −10 dBm | 1.162 (1.158) | 1.12 (1.004) | 1.168 (1.038) | 1.289 (1.28) | 1.298 (1.286) | 1.092 (0.991) |
| 8.5 GHz, 0 dBm | 1.339 (1.24) | 1.253 (1.11) | 1.4 (1.048) | 1.444 (1.295) | 1.44 (1.298) | 1.236 (1.126) |

At −10 dBm every tone meets 1.5 V at every corner. At 0 dBm a 3.5 GHz tone reads up to 1.907 V in its
first cycles and up to 1.526 V settled; before this change the settled figure was 1.424 V at worst (Design
review, section 8). The slow detector is one unit now instead of four, so a held low-frequency tone
is pulled down less; 0 dBm is above the rating.

## 5. Gain recovery after a 0 dBm pulse train

The bench train_recovery reads the probe's gain through a sliding 1 ns Hann window, and gives the time
from the last monocycle's end until the gain stays within 1 dB of its value before the train. It also
reads Q1, Q2 and Q_f over the whole record, the last pulse's trailing edge included:

| corner | recovery (ns) | probe gain (dB) | Q1 (V) | Q2 (V) | Q_f (V) |
|---|---|---|---|---|---|
| tt | 5.84 | 10.46 | 1.055 | 1.463 | 1.199 |
| ss | 2.73 | 9.85 | 0.903 | 1.413 | 1.049 |
| ss_cold | 8.19 | 10 | 0.805 | 1.541 | 0.952 |
| ff | 7.99 | 10.93 | 1.193 | 1.482 | 1.315 |
| ff_slowrc | 11.02 | 11.58 | 1.198 | 1.496 | 1.325 |
| x_slowhbt_fastrc_hot | 2.06 | 9.03 | 0.908 | 1.402 | 1.046 |

The recovery row's own limit is 20 ns; every corner recovers within it. Q2 reads the same as under the
pulse bench's train (vce_pulse at 0 dBm, pending).

## 6. Gain under a CW blocker at 3.5 GHz

The bench blocker reads the gain of a −40 dBm probe at 6 GHz before a blocker at 3.5 GHz (3 to 5 ns)
and under it (30 to 40 ns, after the bias has moved). The table gives the gain lost, dB, and in
brackets Q1's mean current under the blocker against before it (+ is a rise):

| blocker | tt | ss | ss_cold | ff | ff_slowrc | x_slowhbt_fastrc_hot |
|---|---|---|---|---|---|---|
| −30 dBm | 0.07 (+0.7 %) | 0.05 (+0.3 %) | 0.11 (+1.0 %) | 0.11 (+1.5 %) | 0.12 (+1.5 %) | 0.05 (+0.3 %) |
| −25 dBm | 0.22 (+2.2 %) | 0.16 (+1.0 %) | 0.37 (+3.3 %) | 0.39 (+4.5 %) | 0.41 (+4.5 %) | 0.15 (+1.1 %) |
| −20 dBm | 0.89 (+6.4 %) | 0.58 (+3.2 %) | 1.74 (+8.8 %) | 1.96 (+11.1 %) | 2.17 (+10.8 %) | 0.53 (+3.3 %) |
| −15 dBm | 4.84 (+10.1 %) | 2.92 (+7.8 %) | 7.78 (+2.5 %) | 8.36 (+3.2 %) | 8.82 (−1.8 %) | 2.57 (+8.6 %) |
| −10 dBm | 11.78 (−3.4 %) | 9.61 (+0.5 %) | 13.5 (−10.8 %) | 13.83 (−6.0 %) | 13.75 (−14.7 %) | 8.77 (+6.3 %) |

Up to −25 dBm the gain lost stays under 0.5 dB at every corner. Above that the blocker compresses
the amplifier: 2.17 dB lost at worst at −20 dBm, 8.82 dB at −15 dBm and 13.83 dB at −10 dBm
(ff_slowrc and ff). Q1's mean current rises by up to 11 % up to −20 dBm (Q1's own rectification) and
falls by up to 15 % at −10 dBm, where the slow detector pulls B1 down. At −15 dBm and ff_slowrc,
where the review found a 21 % fall (finding U6, with four detector units on B1), it falls by 1.8 %.
