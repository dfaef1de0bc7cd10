# ouruwb at the crossings of its ranges

## 1. What was run

The specification's ranges allow corners beyond the five that are locked. Each bench was run once at
five such crossings, on the extracted core (`lna_core` from its layout, with the coils, routes, pads
and group-delay equaliser of `lna_board`), by `make crossings` on a copy of the tree of 8ffb77a:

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

Every bench gave its figures at every crossing in this run. In the first run of the target, at
d0a8cce, the p1db transient at x_fasthbt_slowrc_hot had not finished after 30 minutes; the simulator's
step was the cause, not an oscillation, and `benches/crossings.toml` has set `patience = 3` since.

## 2. Rows

Each figure below is extracted and is the worst over the run's points at that corner. Power is
bounded at the typical corner only, so its figures here are printed for information.

| row | limit | x_ss_cold_hv | x_ff_hot_lv | x_slowhbt_fastrc_hot | x_slowhbt_fastrc_cold | x_fasthbt_slowrc_hot |
|---|---|---|---|---|---|---|
| peak_s21 (dB) | ≥ 9 | 11.47 | 11.55 | 9.58 | 10.02 | 12.63 |
| flatness (dB) | ≤ 3 | 2.47 | 1.87 | 2.45 | 2.26 | 2.06 |
| s11 (dB) | ≤ −8 | −10.19 | −9.46 | −9.02 | −9.01 | −10.36 |
| rejection_1g8 (dB) | ≥ 10 | 12.77 | 14.02 | 13.2 | 13.95 | 12.47 |
| mu | > 1 | 1.109 | 1.123 | 1.124 | 1.125 | 1.107 |
| nf (dB) | ≤ 5.5 | 3.62 | 4.08 | 5.16 | 3.76 | 3.98 |
| ip1db (dBm) | ≥ −24 | −21.11 | −17.78 | −16.69 | −20.53 | −18.31 |
| vce_max (V) | ≤ 1.5 | 1.192 | 1.08 | 1.094 | 1.157 | 1.091 |
| power (mW) | tt only | 20.6 | 25.2 | 24.8 | 16.5 | 25.5 |
| vce_iref_off (V), own row | ≤ 1.5 | 1.331 | 1.341 | 1.325 | 1.325 | 1.347 |

The thinnest margins are where slow HBTs meet fast passives. Hot, the NF reaches 5.16 dB at 8.5 GHz,
since Q1's f_T is lowest and the equaliser's loss is highest there, and peak S21 9.58 dB. Cold, S11
reaches −9.01 dB, because the T's edge moves up while the real part at B1 falls. The slow and cold
crossing on the highest supply has the widest flatness, 2.47 dB. On the first extraction, before the
cuts and straps were sized, the hot crossing of slow HBTs and fast passives missed flatness at
3.04 dB (design failure 24).

## 3. Blocks

Each block kept working at every crossing. The block decks, on the same extracted core, give the
figures below.

| block deck | figure | x_ss_cold_hv | x_ff_hot_lv | x_slowhbt_fastrc_hot | x_slowhbt_fastrc_cold | x_fasthbt_slowrc_hot |
|---|---|---|---|---|---|---|
| review_bias | Q1 / IREF | 10.04 | 9.75 | 9.72 | 9.78 | 10.01 |
| review_bias | Q4 / IREF | 15.22 | 15.13 | 14.89 | 15.05 | 15.2 |
| power | Q1's idle VCE (V) | 0.883 | 0.681 | 0.648 | 0.565 | 0.678 |
| power | Q2's idle VCE (V) | 1.026 | 0.827 | 0.861 | 0.994 | 0.807 |
| review_zb1 | Re Z(B1) at 6 GHz (Ω) | 30 | 34.9 | 27.2 | 27.6 | 36.7 |
| review_load | load f0 (GHz) / tank Q | 10.45 / 0.77 | 12.22 / 0.74 | 10.21 / 0.68 | 10.53 / 0.68 | 11.97 / 0.83 |

No block stopped working and no row missed, so no crossing beyond x_slowhbt_fastrc_hot was added as a
corner of the configuration.
