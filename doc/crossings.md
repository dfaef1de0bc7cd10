# ouruwb at the crossings of its ranges

## 1. What was run

The specification's ranges allow corners beyond the five that are locked. Each bench was run once at
five such crossings, on the schematic with its wire loads and routes, by `make crossings`:

    signoff sim benches/crossings.toml sparams noise power iref_off p1db review_zb1 review_load review_bias \
      --corner x_ss_cold_hv,x_ff_hot_lv,x_slowhbt_fastrc_hot,x_slowhbt_fastrc_cold,x_fasthbt_slowrc_hot \
      --samples 0 --schematic -j 2 --out build/crossings

`benches/crossings.toml` adds the crossing corners to the project's configuration. CI does not run it.
The crossings are listed in the table below.

| corner | HBT | resistors and MIM | VCC | temperature | case |
|---|---|---|---|---|---|
| x_ss_cold_hv | wcs | wcs | 1.98 V | −40 °C | slow and cold on the highest supply |
| x_ff_hot_lv | bcs | bcs | 1.62 V | 85 °C | fast and hot on the lowest supply |
| x_slowhbt_fastrc_hot | wcs | bcs | 1.62 V | 85 °C | passives fast, transistors slow |
| x_slowhbt_fastrc_cold | wcs | bcs | 1.62 V | −40 °C | passives fast, transistors slow |
| x_fasthbt_slowrc_hot | bcs | wcs | 1.62 V | 85 °C | passives slow, transistors fast (ff_slowrc is the cold, high-supply side) |

## 2. Rows

Every row of the specification and the project's own row were met at every crossing. Each figure
below is schematic and is the worst over the run's points at that corner. Power is bounded at the
typical corner only, so its figures here are printed for information.

| row | limit | x_ss_cold_hv | x_ff_hot_lv | x_slowhbt_fastrc_hot | x_slowhbt_fastrc_cold | x_fasthbt_slowrc_hot |
|---|---|---|---|---|---|---|
| peak_s21 (dB) | ≥ 9 | 13.96 | 14.32 | 12.3 | 12.77 | 15.13 |
| flatness (dB) | ≤ 3 | 1.97 | 1.95 | 2.59 | 2.43 | 1.96 |
| s11 (dB) | ≤ −8 | −9.55 | −10.04 | −8.96 | −8.91 | −10.1 |
| rejection_1g8 (dB) | ≥ 10 | 12.97 | 14.59 | 13.76 | 14.32 | 12.91 |
| mu | > 1 | 1.104 | 1.12 | 1.12 | 1.122 | 1.101 |
| nf (dB) | ≤ 5.5 | 3.04 | 3.3 | 4.52 | 3.19 | 3.27 |
| ip1db (dBm) | ≥ −24 | −21.71 | −18.6 | −17.55 | −21.21 | −18.9 |
| vce_max (V) | ≤ 1.5 | 1.281 | 1.134 | 1.144 | 1.21 | 1.146 |
| power (mW) | tt only | 20.7 | 25.5 | 24.7 | 16.7 | 25.6 |
| vce_iref_off (V), own row | ≤ 1.5 | 1.331 | 1.341 | 1.325 | 1.325 | 1.347 |

S11 is thinnest where fast passives meet slow HBTs (−8.91 dB cold), because the T's edge moves up
while the real part at B1 falls. NF is highest in the same case when hot (4.52 dB).

## 3. Blocks

Each block kept working at every crossing. The block decks give the figures below.

| block deck | figure | x_ss_cold_hv | x_ff_hot_lv | x_slowhbt_fastrc_hot | x_slowhbt_fastrc_cold | x_fasthbt_slowrc_hot |
|---|---|---|---|---|---|---|
| review_bias | Q1 / IREF | 10.08 | 9.91 | 9.61 | 9.91 | 10.1 |
| review_bias | Q4 / IREF | 15.08 | 15.05 | 14.55 | 14.96 | 15.09 |
| power | Q1's idle VCE (V) | 0.818 | 0.626 | 0.595 | 0.509 | 0.626 |
| power | Q2's idle VCE (V) | 1.086 | 0.872 | 0.906 | 1.044 | 0.853 |
| review_zb1 | Re Z(B1) at 6 GHz (Ω) | 28.7 | 33.8 | 26.6 | 27.0 | 34.9 |
| review_load | load f0 (GHz) / tank Q | 9.57 / 0.78 | 11.58 / 0.80 | 9.47 / 0.70 | 9.86 / 0.71 | 10.97 / 0.85 |

No block stopped working and no row missed, so no crossing was added as a row.
