# ouruwb transients of the extracted core against the model

## 1. What was run

The specification asks for two transients of the extracted core, each run once and recorded beside
the behavioural model: a two-tone test at one input level for the input IP3, and the model's Gaussian
monocycle for the ringing. Both ran on `lna_core` as extracted from its layout, with the coils, routes,
pads and the group-delay equaliser of `lna_board`, at tt (1.8 V, 27 °C) and at ss_cold (1.62 V,
−40 °C), the corner with the widest group-delay spread on this circuit: the model bench of `make
check` of c515ec0 gives 39.0 ps there (the transistors' own 39.6 ps). Before the margin change the
widest was x_slowhbt_fastrc_hot, where this record used to run; it is now the narrowest, 30.1 ps,
and the Makefile's second corner moved to ss_cold. `benches/checks.toml` adds the two
benches to the project's configuration, and CI does not run it. `make transients` ran them on a copy
of the tree of commit dc9f7b9, the circuit of the margin change (C_hf 0.49 pF with R_hf 14 Ω, R_d
211 Ω, L1 1.55 nH, Lin 0.42 nH, the all-pass shunt C at 0.50 pF, Qref as sixteen Nx=1 units):

    OMP_NUM_THREADS=1 signoff sim benches/checks.toml twotone monocycle --corner tt,ss_cold \
      --samples 0 -j 2 --out build/checks

All four runs gave their figures; the target ended with rc 0 and its log holds no "gave no value",
"not measured" or ngspice line. The model's figures come from the model bench of `make check` on the
tree of c515ec0, whose circuit is that of dc9f7b9 (the later p1db change touched only the p1db deck
and its post): the model fitted on the same extraction at each corner.

## 2. Input IP3

Two tones at 4 and 4.5 GHz come from a 50 Ω source, each at −40 dBm available, the level at which
the model computes its own IIP3. The bias network settles for 30 ns, three times its time constant,
and the spectrum is taken over the next 10 ns, five whole periods of the tones' common 2 ns, at
3.906 ps steps. The post reads each tone's power from the EMF (−40.01 dBm) and the output powers into
the 50 Ω load, and gives IIP3 = Pin + (P_fund − P_im3)/2 on each side, the 3.5 GHz product against
the 4 GHz tone and the 5 GHz product against the 4.5 GHz tone. The gain at 4 GHz is the output at
4 GHz less the tone's power, both as the post prints them to 0.01 dB. The figures are in the table
below.

| figure | tt, extracted | tt, model | ss_cold, extracted | ss_cold, model |
|---|---|---|---|---|
| output at 4 GHz | −29.34 dBm | | −29.82 dBm | |
| gain at 4 GHz | 10.67 dB | | 10.19 dB | |
| third-order product at 3.5 GHz | −98.57 dBm | | −95.41 dBm | |
| third-order product at 5 GHz | −97.73 dBm | | −94.45 dBm | |
| IIP3, lower side (4 and 3.5 GHz, the model's definition) | −5.39 dBm | −5.33 dBm | −7.22 dBm | −7.37 dBm |
| IIP3, upper side (4.5 and 5 GHz) | −5.56 dBm | | −7.42 dBm | |
| IIP3, the lower of the two sides (bench figure `iip3_dbm`) | −5.56 dBm | −5.33 dBm | −7.42 dBm | −7.37 dBm |

At tt the model's IIP3 lies 0.06 dB above the transistors' lower side and 0.23 dB above their
upper side, so against the bench figure `iip3_dbm` the model's iip3 row is 0.23 dB optimistic there.
At ss_cold the model lies 0.15 dB below the lower side and 0.05 dB above the upper side. Both are far
above the stretch row's −12 dBm; the row's worst figure in `make check` of c515ec0 is the model's
−7.67 dBm at ff_slowrc, a corner these transients did not run. An earlier run of this change's
circuit at x_slowhbt_fastrc_hot (the same command with that corner, on the same tree) read −3.10 and
−3.23 dBm against the model's −3.93 dBm.

The model bench prints no gain at 4 GHz, so the table gives none for the model. In this record's
previous run, on the tree of 8ffb77a, the same bench read −5.08 and −5.42 dBm at tt (and −2.54 and
−2.95 dBm at x_slowhbt_fastrc_hot). Before the equaliser (the rewired core with the pads, at tt) it
read −5.62 and −5.97 dBm against the model's −6.19 dBm.

The level and the step were checked by hand, outside signoff, on the core before its rewiring (whose
IIP3 at −40 dBm read −5.63 and −6.00 dBm, and the model's −6.14 dBm); they were not checked again on
this circuit, whose bench, level and step are the same. Copies of the bench's run folder were
edited (the tone level or the step in `run.sp`), run with `ngspice -b run.sp` and read by the same
post; the table below lists them. At −40 dBm the third-order product rises 3.0 dB for each dB of
input, and halving the step moves the IIP3 by at most 0.05 dB. At −30 dBm, which was the first level tried,
the products already rise 3.2 dB a dB, as fifth-order terms set in, and the IIP3 reads 0.7 dB lower;
the model's IIP3 does not move with the level (−6.14 dBm at −30 dBm too), since each of its stages
holds only a cubic. At −42 dBm the 3.906 ps step is too coarse, by 0.2 to 0.3 dB.

| tone level | step | IIP3, lower side | IIP3, upper side |
|---|---|---|---|
| −42 dBm | 1.953 ps | −5.59 dBm | −6.03 dBm |
| −42 dBm | 3.906 ps | −5.41 dBm | −5.72 dBm |
| −40 dBm | 1.953 ps | −5.60 dBm | −6.05 dBm |
| −40 dBm | 3.906 ps (the bench) | −5.63 dBm | −6.00 dBm |
| −36 dBm | 3.906 ps | −5.67 dBm | −6.05 dBm |
| −30 dBm | 3.906 ps | −6.32 dBm | −6.66 dBm |
| −30 dBm | 1.953 ps | −6.27 dBm | −6.59 dBm |
| −24 dBm | 3.906 ps | −8.66 dBm | −8.75 dBm |

## 3. Pulse ringing

The source EMF is the model's monocycle, 10 mV peak with its spectrum centred at 6 GHz, centred at
20 ns, and the transient runs at 0.5 ps steps. The post resamples RFOUT at 512 GHz over the 4 ns
from 1 ns before the pulse's centre, as the model's pulse record, takes off the level of the first
0.5 ns (2 µV at tt, 1 µV at ss_cold), checks the EMF against the model's monocycle, and applies the model's
own ringing function. The ringing is the highest |RFOUT| from 150 ps after the main peak on, in dB
below that peak. The post also gives the width of RFOUT's envelope at −10 dB below its peak, with the
model's own width function, and the envelope's peak. The figures are in the table below.

| figure | tt, extracted | tt, model | ss_cold, extracted | ss_cold, model |
|---|---|---|---|---|
| ringing | 24.1 dB | 24.3 dB | 24.2 dB | 24.4 dB |
| −10 dB width | 187.2 ps | 187.7 ps | 192.5 ps | 193.2 ps |
| envelope peak at RFOUT | 17.34 mV | | 16.33 mV | |

The transistors and the model agree within 0.2 dB of ringing and 0.7 ps of width at both corners;
the model reads 0.2 dB more ringing at each. The earlier run at x_slowhbt_fastrc_hot read 23.2 dB and
187.5 ps against the model's 23.0 dB and 187.7 ps.

The model bench prints no envelope peak, so the table gives none for the model. In this record's
previous run, on the tree of 8ffb77a, the extracted core read 26.2 dB of ringing and 191.8 ps at tt,
and 22.8 dB and 190.8 ps at x_slowhbt_fastrc_hot. On the rewired core before the pads and the
equaliser, the same bench read a ringing of 17.1 dB at tt against the model's 17.0 dB. With the pads
and before the equaliser, the model gave 18.0 dB at tt and 17.1 dB at x_slowhbt_fastrc_hot in
`make check` of 21efc7e.

The first definition used the envelope (the magnitude of the analytic signal) in place of |RFOUT|.
It read 15.5 dB extracted and 15.1 dB in the model, but it could not tell ringing from the
monocycle's own envelope tail, which is only 29 dB down at 150 ps even through a flat amplifier
(the model's test `test_a_flat_amplifier_does_not_ring`). With |RFOUT| the flat amplifier reads
more than 60 dB. The tail that remains is the band-pass's one undershoot after the main lobe (about
1.2 ns in the datasheet's pulse plot), and it agrees between the model and the extracted core.

## 4. Notes

Each deck prints "The temperature limiting function received NaN" during its operating point, as
the other benches do; the bias check after it reads 4.99 mA in Q1 at tt and 3.91 mA at
ss_cold (bias_ok = 1). The monocycle's time constant is written out in the deck,
because `pi` is not defined inside a `.param` expression in ngspice 45. The tone level cannot be
swept with `--at`, since signoff takes only a parameter that the deck uses as `{name}`, and the deck
uses it inside the amplitude's expression.

## 5. Bench run times

The p1db bench (rows ip1db and vce_max) was CI's longest transient: twenty 1 dB steps of 30 ns from
−34 dBm, 600 ns at 5.208 ps steps, about 190 s of ngspice a corner. Two changes shorten it, and
neither moves a window that the post reads:

- **The run ends after the step past 1 dB.** The post reads the three small-signal steps, every step
  up to the first one whose gain is 1 dB down, and VCE up to that step's end; nothing after it. The
  deck pauses the transient after each step (`stop after`, by ngspice's step count), estimates the
  step's gain from the raw points, and ends the run at the first step 1.01 dB down. The estimate
  agreed with the post's reading within 6.1e-5 dB at every corner. `stop_db=99` runs every step, as
  `make p1db` does for the curve.
- **Steps 3 to 8 (−31 to −26 dBm) last 15 ns.** The post compares them with the 1 dB drop and reads
  nothing else from them. In the 30 ns runs the tone over 12–15 ns of those steps was already
  within 0.0005 dB of its value over 27–30 ns at every corner, and the residue of a level change
  decays with a time constant of 3–4 ns, so the full −25 dBm step wipes out the difference. The
  three small-signal steps and every step from −25 dBm on keep 30 ns.

What was checked on every corner, comparing the two runs' records: the first 90 ns (the three
small-signal steps) are identical to the last bit; the gains of the short steps moved by at most
4.6e-4 dB (ff_slowrc, −26 dBm); every step from −25 dBm on read the same gain within 3.1e-5 dB
(x_slowhbt_fastrc_hot, −21 dBm), and within 3.2e-7 dB at the other corners; and the unrounded
figures moved by at most 3.1e-7 dBm (ip1db), under 1e-10 dB (small-signal gain) and 3.4e-6 V (VCE,
ss). These include the pauses, each of which moves the record by under 1 µV for a few ns. The time
step, the record's grid, the windows, the interpolation and the row are unchanged.

Runs: before, `signoff sim signoff/ouruwb.toml p1db --corner tt,ss,ss_cold,ff,ff_slowrc,x_slowhbt_fastrc_hot
--samples 0 -j 3` on the tree of d1d4c92; after, the same command on the tree of the commit that adds
this section. Both are of the extracted core (the layout key of ouruwb.toml). Each run's `run.sp` was
then run again with ngspice alone, before and after in turn, three at a time, for the CPU time
(`/usr/bin/time`); those reruns wrote the same records to the last bit. Other work shared the 8 cores
(load average 6 to 9), so the wall times are a guide and the CPU times the measure. Each cell
reads before / after.

| corner | ip1db (dBm) | gain at 6 GHz (dB) | vce_max (V) | steps run | simulated | ngspice CPU | signoff wall, one run |
|---|---|---|---|---|---|---|---|
| tt | −19.62 / −19.62 | 11.61 / 11.61 | 1.072 / 1.072 | 20 / 16 | 600 / 390 ns | 188 / 125 s | 188 / 132 s |
| ss | −17.70 / −17.70 | 10.81 / 10.81 | 1.097 / 1.097 | 20 / 18 | 600 / 450 ns | 197 / 147 s | 191 / 156 s |
| ss_cold | −21.61 / −21.61 | 11.32 / 11.32 | 1.070 / 1.070 | 20 / 14 | 600 / 330 ns | 195 / 101 s | 194 / 114 s |
| ff | −22.06 / −22.06 | 12.11 / 12.11 | 1.155 / 1.155 | 20 / 13 | 600 / 300 ns | 193 / 92 s | 186 / 99 s |
| ff_slowrc | −22.64 / −22.64 | 13.20 / 13.20 | 1.159 / 1.159 | 20 / 13 | 600 / 300 ns | 201 / 88 s | 190 / 98 s |
| x_slowhbt_fastrc_hot | −17.04 / −17.04 | 9.61 / 9.61 | 1.075 / 1.075 | 20 / 18 | 600 / 450 ns | 182 / 135 s | 177 / 136 s |
| all six | every figure identical | | | 120 / 92 | 3600 / 2220 ns | 1155 / 687 s | 386 / 297 s (command) |

The ngspice CPU of the six runs fell by 41 %, from 19.3 to 11.5 minutes; the longest run is now ss
or x_slowhbt_fastrc_hot, whose compression lies highest (−17.7 and −17.0 dBm). An earlier run of the
same command on the new deck (the same records) took 382 s of wall time, no less than before, beside the
same other work; so what CI gains in wall time depends on the load and on how its runs are packed. `make check` was not run again on this change.

The recovery bench (row recovery_ns, 38 ns at 0.625 ps, about 90 s a corner) was read the same way
and left as it is: every part of its record is read. The probe's 1 ns rise, the 2 ns it settles and
the 4 ns reference before the burst are the post's least spans, the burst runs from 7 to 12.75 ns,
and after it the post needs the 20 ns limit, 5 ns of hold and half a 1 ns window, which end at
37.75 ns. Its step was chosen for convergence (Design failures, entries 37 and 38), and a coarser
step before the burst would move the reference gain that every later reading is held to.

Tried and not kept: pausing at a time (`stop when time > t`), which is a breakpoint and moved every
later point of the record (Design failures, entry 63); and steps shorter than 30 ns near compression,
not run, since there the tone still moves 1e-4 dB over the last 3 ns and a window read earlier would
shift ip1db by about 1e-3 dB, enough to change its last digit at some corner.
