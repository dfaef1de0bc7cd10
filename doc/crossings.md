# ouruwb at the crossings of its ranges

## 1. What was run

The specification's ranges allow corners beyond the five that are locked. Each bench was run once at
five such crossings, on the extracted core (`lna_core` from its layout, with the coils, routes, pads
and group-delay equaliser of `lna_board`), by `make crossings` on a copy of the tree of dc9f7b9 (the
circuit of the margin change: C_hf 0.49 pF with R_hf 14 Ω, R_d 211 Ω, L1 1.55 nH, Lin 0.42 nH, the
all-pass shunt C at 0.50 pF and Qref as sixteen Nx=1 units):

    signoff sim benches/crossings.toml sparams noise power iref_off p1db review_zb1 review_load review_bias \
      --corner x_ss_cold_hv,x_ff_hot_lv,x_slowhbt_fastrc_hot,x_slowhbt_fastrc_cold,x_fasthbt_slowrc_hot \
      --samples 0 -j 2 --out build/crossings

`benches/crossings.toml` adds the crossing corners to the project's configuration. CI does not run it,
except x_slowhbt_fastrc_hot, which is a corner of `signoff/ouruwb.toml` since its flatness missed on
the first extraction (design failure 24). The crossings are listed in the table below.

| corner | HBT | resistors and MIM | VCC | temperature | case |
|---|---|---|---|---|---|
| x_ss_cold_hv | wcs | wcs | 1.98 V | −40 °C | slow and cold on the highest supply |
| x_ff_hot_lv | bcs | bcs | 1.62 V | 85 °C | fast and hot on the lowest supply |
| x_slowhbt_fastrc_hot | wcs | bcs | 1.62 V | 85 °C | passives fast, transistors slow (also in CI) |
| x_slowhbt_fastrc_cold | wcs | bcs | 1.62 V | −40 °C | passives fast, transistors slow |
| x_fasthbt_slowrc_hot | bcs | wcs | 1.62 V | 85 °C | passives slow, transistors fast (ff_slowrc is the cold, high-supply side) |

Every bench gave its figures at every crossing in this run, every bias check passed (bias_ok = 1),
the target ended with rc 0, and its log holds no "gave no value" or "not measured" line. The p1db
deck of that tree still runs all twenty 1 dB steps; the shorter deck of the later p1db change prints
the same figures ("ouruwb transients of the extracted core against the model", section 5). In the
first run of the target, at d0a8cce, the p1db transient at x_fasthbt_slowrc_hot had not finished
after 30 minutes; the simulator's step was the cause, not an oscillation, and
`benches/crossings.toml` has set `patience = 3` since.

## 2. Rows

Each figure below is extracted and is the worst over the run's points at that corner; the last column
gives the row's status in the run's log, with its worst figure and corner. Power is bounded at the
typical corner only, so its figures here are for information; the run's log compares them with 26 mW
all the same.

| row | limit | x_ss_cold_hv | x_ff_hot_lv | x_slowhbt_fastrc_hot | x_slowhbt_fastrc_cold | x_fasthbt_slowrc_hot | status, worst |
|---|---|---|---|---|---|---|---|
| peak_s21 (dB) | ≥ 9 | 11.84 | 11.79 | 9.99 | 10.42 | 12.83 | met, 9.99 at x_slowhbt_fastrc_hot |
| flatness (dB) | ≤ 3 | 2.29 | 1.77 | 2.22 | 1.95 | 2.08 | met, 2.29 at x_ss_cold_hv |
| s11 (dB) | ≤ −8 | −10.63 | −9.51 | −9.62 | −9.54 | −10.22 | met, −9.51 at x_ff_hot_lv |
| rejection_1g8 (dB) | ≥ 10 | 12.56 | 13.61 | 12.9 | 13.71 | 12.07 | met, 12.07 at x_fasthbt_slowrc_hot |
| mu | > 1 | 1.109 | 1.123 | 1.124 | 1.125 | 1.107 | met, 1.107 at x_fasthbt_slowrc_hot |
| nf (dB) | ≤ 5.5 | 3.51 | 3.89 | 4.94 | 3.59 | 3.89 | met, 4.94 at x_slowhbt_fastrc_hot |
| ip1db (dBm) | ≥ −24 | −21.84 | −18.38 | −17.44 | −21.25 | −18.85 | met, −21.84 at x_ss_cold_hv |
| vce_max (V) | ≤ 1.5 | 1.138 | 1.07 | 1.082 | 1.065 | 1.093 | met, 1.138 at x_ss_cold_hv |
| power (mW) | tt only | 20.0 | 24.6 | 24.3 | 16.0 | 24.8 | for information, 24.8 at x_fasthbt_slowrc_hot |
| vce_iref_off (V), own row | ≤ 1.5 | 1.342 | 1.353 | 1.336 | 1.336 | 1.359 | met, 1.359 at x_fasthbt_slowrc_hot, 85 °C |
| flatness_budget (dB), own row | ≤ 2.8 | 2.29 | 1.77 | 2.22 | 1.95 | 2.08 | met, 2.29 at x_ss_cold_hv |
| flatness_allpass (dB), own row, C −10 % / +10 % | ≤ 3 | 1.93 / 2.6 | 1.9 / 2.14 | 2.69 / 2.16 | 2.36 / 2.08 | 1.72 / 2.4 | met, 2.69 at x_slowhbt_fastrc_hot, −10 % |
| s11_pad (dB), own row, 25 fF more at RFIN | ≤ −8.5 | −9.93 | −8.89 | −9.03 | −8.95 | −9.52 | met, −8.89 at x_ff_hot_lv |

Every row is met at every crossing, the three margin rows of the margin change included. The IREF-off
figures are the higher of the two temperatures, 85 °C at every crossing; at −40 °C they read 1.186 to
1.2 V.

The thinnest margins are still where slow HBTs meet fast passives. Hot, peak S21 is 9.99 dB, 0.99 dB
over its limit, and the NF reaches 4.94 dB at 8.5 GHz, since Q1's f_T is lowest there (30.9 GHz in the
review_zb1 deck); with the all-pass C 10 % low the same crossing
has the widest flatness of the all-pass row, 2.69 dB. S11 is closest to its limit on the fast and hot
crossing on the lowest supply, −9.51 dB, with the two crossings of slow HBTs and fast passives 0.03 and
0.11 dB behind (−9.54 dB cold, −9.62 dB hot); with 25 fF more at RFIN the same three read −8.89,
−8.95 and −9.03 dB, 0.39 dB at least inside the −8.5 dB of the pad row. The slow and cold crossing on
the highest supply has the widest nominal flatness, 2.29 dB (0.51 dB inside the 2.8 dB budget), the
lowest ip1db, −21.84 dBm, and the highest VCE under drive, 1.138 V. The fast HBTs with slow passives,
hot, have the least rejection at 1.8 GHz, 12.07 dB, the least mu, 1.107, and the highest VCE with IREF
off, 1.359 V. In this record's previous run, on the tree of 8ffb77a, the thinnest peak S21 was 9.58 dB
and the highest NF 5.16 dB, both at x_slowhbt_fastrc_hot. On the first extraction, before the cuts and
straps were sized, the hot crossing of slow HBTs and fast passives missed flatness at 3.04 dB (design
failure 24).

## 3. Blocks

Each block kept working at every crossing. The block decks, on the same extracted core, give the
figures below.

| block deck | figure | x_ss_cold_hv | x_ff_hot_lv | x_slowhbt_fastrc_hot | x_slowhbt_fastrc_cold | x_fasthbt_slowrc_hot |
|---|---|---|---|---|---|---|
| review_bias | Q1 / IREF | 9.78 | 9.52 | 9.55 | 9.56 | 9.75 |
| review_bias | Q4 / IREF | 14.82 | 14.76 | 14.63 | 14.69 | 14.79 |
| power | Q1's idle VCE (V) | 1.102 | 0.86 | 0.826 | 0.744 | 0.857 |
| power | Q2's idle VCE (V) | 0.807 | 0.649 | 0.684 | 0.816 | 0.63 |
| review_zb1 | Re Z(B1) at 6 GHz (Ω) | 29.9 | 34.8 | 27.5 | 27.8 | 36.3 |
| review_load | load f0 (GHz) / tank Q | 10.53 / 0.85 | 12.19 / 0.82 | 10.19 / 0.74 | 10.59 / 0.75 | 11.97 / 0.92 |

The mirror holds Q1 at 9.52 to 9.78 times IREF and Q4 at 14.63 to 14.82 times; Q1's idle VCE follows
VCC less Q2's VBE, since B2 sits at VCC (1.102 V on the 1.98 V crossing, 0.744 V on the cold 1.62 V
one), and Q2's is least, 0.63 V, at the fast, hot crossing on the lowest supply. No block stopped
working and no row missed, so no crossing beyond x_slowhbt_fastrc_hot was added as a corner of the
configuration.
