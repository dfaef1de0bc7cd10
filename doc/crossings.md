# ouruwb at the crossings of its ranges

## 1. What was run

The specification's ranges allow corners beyond the five that are locked. Each bench was run once at
five such crossings, on the extracted core (`lna_core` from its layout, with the coils and routes of
`lna_board`), by `make crossings` at d0a8cce (the circuit and layout of main since then):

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

In that run the p1db transient at x_fasthbt_slowrc_hot had not finished after 30 minutes, so ip1db
and vce_max were not measured there. The cause is the simulator's step: a transient of the extracted
core at that corner with no input, 6 ns long, ran about ten times slower than at x_ff_hot_lv and
stayed flat to the microvolt at RFOUT, C1 and OUT, so it is not an oscillation. `benches/crossings.toml`
now sets `patience = 3`, and the p1db bench was run again at that corner alone:

    signoff sim benches/crossings.toml p1db --corner x_fasthbt_slowrc_hot --samples 0 -j 1 --out build/crossings_p1db

The transient finished within the longer time-out. Its post then failed, because the command was run
without the project's venv on PATH (no scipy), so the post `benches/p1db_post.py` was run again by
hand with the venv's Python on the same run folder. It gave the two figures in the table below.

## 2. Rows

Each figure below is extracted and is the worst over the run's points at that corner. Power is
bounded at the typical corner only, so its figures here are printed for information.

| row | limit | x_ss_cold_hv | x_ff_hot_lv | x_slowhbt_fastrc_hot | x_slowhbt_fastrc_cold | x_fasthbt_slowrc_hot |
|---|---|---|---|---|---|---|
| peak_s21 (dB) | ≥ 9 | 12.98 | 13.39 | 11.35 | 11.8 | 14.18 |
| flatness (dB) | ≤ 3 | 2.08 | 2.04 | 2.58 | 2.44 | 2.17 |
| s11 (dB) | ≤ −8 | −9.6 | −9.11 | −9.14 | −8.99 | −9.4 |
| rejection_1g8 (dB) | ≥ 10 | 13.06 | 14.68 | 13.83 | 14.46 | 12.91 |
| mu | > 1 | 1.104 | 1.12 | 1.12 | 1.122 | 1.101 |
| nf (dB) | ≤ 5.5 | 3.58 | 3.87 | 5.06 | 3.66 | 3.91 |
| ip1db (dBm) | ≥ −24 | −21.21 | −18.16 | −17.14 | −20.77 | −18.46 |
| vce_max (V) | ≤ 1.5 | 1.263 | 1.116 | 1.128 | 1.214 | 1.122 |
| power (mW) | tt only | 20.7 | 25.5 | 24.7 | 16.7 | 25.7 |
| vce_iref_off (V), own row | ≤ 1.5 | 1.331 | 1.341 | 1.325 | 1.325 | 1.347 |

The thinnest margins are where slow HBTs meet fast passives. Hot, the NF reaches 5.06 dB at 8.5 GHz,
since Q1's f_T is lowest, and flatness 2.58 dB, since the upper band edge droops. Cold, S11 reaches
−8.99 dB, because the T's edge moves up while the real part at B1 falls. On the first extraction,
before the cuts and straps were sized and Lp went to 2.3 nH, the same hot crossing missed flatness at
3.04 dB (design failure 24).

## 3. Blocks

Each block kept working at every crossing. The block decks, on the same extracted core, give the
figures below.

| block deck | figure | x_ss_cold_hv | x_ff_hot_lv | x_slowhbt_fastrc_hot | x_slowhbt_fastrc_cold | x_fasthbt_slowrc_hot |
|---|---|---|---|---|---|---|
| review_bias | Q1 / IREF | 10.02 | 9.82 | 9.56 | 9.83 | 10.02 |
| review_bias | Q4 / IREF | 15.22 | 15.19 | 14.63 | 15.09 | 15.24 |
| power | Q1's idle VCE (V) | 0.82 | 0.628 | 0.598 | 0.513 | 0.626 |
| power | Q2's idle VCE (V) | 1.085 | 0.873 | 0.907 | 1.042 | 0.854 |
| review_zb1 | Re Z(B1) at 6 GHz (Ω) | 29.6 | 34.5 | 26.8 | 27.3 | 36.1 |
| review_load | load f0 (GHz) / tank Q | 10.31 / 0.76 | 12.16 / 0.72 | 10.13 / 0.67 | 10.49 / 0.67 | 11.73 / 0.79 |

No block stopped working and no row missed, so no crossing beyond x_slowhbt_fastrc_hot was added as a
corner of the configuration.
