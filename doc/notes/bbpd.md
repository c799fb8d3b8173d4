# mlc_bbpd offset under mismatch

The arbiter is an SR latch of kit NAND2 gates, one side per input, each side driving one inverter. Two NAND3 gates pass its decision to a hold latch only while ref_buf and fdiv are both high, because the SR latch flips when the first input falls while the other is still high. The hold latch keeps early for the rest of the cycle.

The first cut used one sg13g2_nand2_1 per side with the inputs on the A pins. At typical it decided correctly at plus and minus 1 ps, with no offset and a dependence on the previous decision of plus and minus 0.18 ps. With the kit mismatch models (mos_tt_mismatch) its offset spread was 1.15 ps rms over 16 samples, with a largest offset of 2.7 ps against the 1.5 ps allowed.

## Where the spread comes from

We ran the Monte Carlo with mismatch switched off (mm_ok=0) in every gate but the arbiter, and then only in the arbiter. The arbiter alone gave 0.68 ps rms and the rest 0.03 ps, so the spread is made in the race between the two NAND outputs. Besides the area-scaled threshold spread, the kit draws an absolute length and width error for every device instance (2 nm and 4 nm rms). At L = 0.13 um that is a current error of about 1.5 % that a wider device does not average out, and over a race of about 30 ps it gives a fraction of a ps.

| arbiter, per side | inputs on | offset rms | largest offset | samples |
|---|---|---|---|---|
| 1 sg13g2_nand2_1 | A | 1.15 ps | 2.71 ps | 16 |
| 1 sg13g2_nand2_2 | A | 0.71 ps | 1.44 ps | 32 |
| 4 sg13g2_nand2_1 | A | 0.61 ps | 1.44 ps | 32 |
| 2 sg13g2_nand2_2 | A | 0.56 ps | 1.36 ps | 32 |
| 2 sg13g2_nand2_2 | B | 0.52 ps | 1.16 ps | 32 |
| 3 sg13g2_nand2_2 | B | 0.38 ps | 0.78 ps | 32 |
| 4 sg13g2_nand2_2 | B | 0.39 ps | 0.94 ps | 16 |
| inv_2 and inv_4 buffers, then 1 sg13g2_nand2_2 | A | 1.09 ps | 2.20 ps | 16 |

Input buffers made it worse, because the first inverter sees the same slow edge and has its own spread. Moving the inputs to the B pins cut the spread by 13 % on the same seeds.

Three sg13g2_nand2_2 per side with the inputs on the B pins is the arbiter to use. Four did no better in 16 samples and would add about 8 fF to each input, which already carries 24.6 fF.

That arbiter is not in `circuits/mlc_bbpd.sp` yet. Its 24.6 fF on each input is more than the 20 fF that `mlc_refbuf` was sized to drive in all, and ref_buf also feeds the injection path, so it goes in together with a stronger ref_buf driver and a fresh whole-loop run. The cell as committed is the first cut above, which misses the 1.5 ps allowance under mismatch.

## Result of the three-gate arbiter

At typical the decision is right at plus and minus 1 ps, the offset is 0 and the threshold moves by 0.07 ps with the previous decision (bench benches/blocks/bbpd.sp with that arbiter, inputs from sg13g2_inv_4).

| corner | offset | threshold shift with held state | supply current |
|---|---|---|---|
| typical | 0.00 ps | 0.07 ps | 19.5 uA |
| slow_hot | 0.00 ps | 0.11 ps | 17.1 uA |
| fast_cold | 0.00 ps | 0.03 ps | 24.1 uA |

## How the spread was run

Each sample is one ngspice run with the kit's mos_tt_mismatch section and `.option seed=N` for N = 1 to 32 (`set rndseed` is ignored by this ngspice). The inputs are driven through 300 Ohm from 40 ps ramps, so that no driver mismatch enters. The offset of a sample is the mean of two bisections of the fdiv lead, one from each held state, to 0.016 ps.

## Mismatch samples under signoff were all the same

In the first sign-off run with 20 mismatch samples a corner (commit f2e4594) every sample gave the same
offset, with a spread of 1e-16 ps. signoff's model lines carry `.option seed=1`, and it took
precedence over each sample's own `.option seed`. benches/arbiter.py now drops the seed line from the
model lines it switches to the mismatch sections. A scratch rerun of two samples with the line
dropped gave 2.72 and -0.43 ps, against 3.30 ps for both before.

## Source span

With the seeds working, sample 19 at slow_hot stopped the bench: the bisection of the source lag ran
to the edge of its +-32 ps span, while the offset at the pins was 4.3 ps. Under mismatch the receiver
and the fdiv inverters skew the pins by about 28 ps for that sample. The span is now +-64 ps with one
more halving, which keeps 0.03 ps of resolution. The offsets without mismatch (1.174 / 1.218 /
0.799 ps at typical / slow_hot / fast_cold) came out the same as with the old span.

| corner | mean (ps) | rms (ps) | mean plus 3 sigma (ps) | worst sample (ps) |
|---|---|---|---|---|
| typical | 1.25 | 1.94 | 7.06 | 3.98 |
| slow_hot | 1.31 | 2.86 | 9.90 | 6.36 |
| fast_cold | 0.85 | 1.36 | 4.95 | 2.79 |

Figures from `benches/arbiter.py`'s measure() with seeds 1 to 20 on the schematic (run folders
`build/runs/arbiter/<corner>`), with the loads of the loop deck, mlc_lockdet among them.

## Three-gate arbiter in the cell

The three-gate arbiter is now in `circuits/mlc_bbpd.sp`, with the same subckt name and ports, and the receiver is unchanged. Each side has three sg13g2_nand2_2 in parallel, with the input on B (the NMOS next to vss, in the kit's Y A B order) and the cross-coupling on A. The decision path is loaded evenly. Each arbiter node carries the three A pins of the other side and one inv_1, and each input drives one B and one C pin of the NAND3 pair, as before. The hold latch was not even, because the early inverter hangs on hold_bar alone, so a dummy inv_1 now sits on hold. The wire estimate on the two arbiter nodes went from 0.5 to 1 fF for the longer row.

All figures below come from `benches/arbiter.py` (measure() with 20 samples from seed 1, and nominal()), called from scripts in `build/runs/bbpd3/` with that folder's `cells*.sp` as the netlist. Offsets are in ps, mean plus 3 sigma is |mean| + 3 rms.

| arbiter, receiver, fdiv driver | corner | mean | rms | mean + 3 sigma | worst sample | nominal |
|---|---|---|---|---|---|---|
| one nand2_1 (committed cell), bench inv_8 | typical | 1.25 | 1.94 | 7.06 | 3.98 | 1.17 |
| | slow_hot | 1.31 | 2.86 | 9.90 | 6.36 | 1.22 |
| | fast_cold | 0.85 | 1.36 | 4.95 | 2.79 | 0.80 |
| three nand2_2, bench inv_8 | typical | 0.96 | 0.80 | 3.38 | 2.71 | 0.98 |
| | slow_hot | 1.43 | 1.08 | 4.66 | 3.73 | 1.45 |
| | fast_cold | not run | | | | 0.56 |
| three nand2_2, refbuf 11u/5.5u, bench inv_8 | typical | -1.48 | 0.71 | 3.61 | 2.76 | -1.50 |
| | slow_hot | not run | | | | -2.22 |
| | fast_cold | not run | | | | -0.83 |
| three nand2_2, mlc_tspc16 output stage | typical | -0.67 | 0.81 | 3.12 | 1.94 | -0.73 |
| three nand2_2, refbuf 11u/5.5u, mlc_tspc16 stage widened | typical | -0.90 | 0.72 | 3.07 | 2.21 | -0.99 |

The three-gate arbiter cuts the rms spread by 2.4 times at typical and 2.7 times at slow_hot, but mean plus 3 sigma is still 3.1 to 4.7 ps against the 2 ps of the timing budget. The largest shift with the held state was 0.11 ps at typical and 0.20 ps at slow_hot.

## Loads on ref_buf and fdiv

The arbiter adds about 25 fF on each input. We measured the edges (20 to 80 %) and the receiver delay (ref_in to ref_buf at half supply) in the arbiter bench's deck without mismatch, with its pulse generator and lock detector loads. The fdiv rows come either from the bench's sg13g2_inv_2 and sg13g2_inv_8 or from a copy of the mlc_tspc16 output stage (2.4u/1.2u, then 7.5u/3.8u at ng=2) driven by the bench's 50 ps source in place of q4.

| typical / slow_hot (ps) | one nand2_1 | three nand2_2 | three nand2_2, refbuf 11u/5.5u |
|---|---|---|---|
| ref_buf rise | 36.6 / 50.8 | 46.8 / 64.2 | 36.9 / 50.2 |
| ref_buf fall | 35.1 / 49.6 | 41.7 / 58.7 | 36.1 / 50.4 |
| refbuf delay, rising | 93.2 / 126.1 | 98.6 / 133.4 | 95.2 / 128.1 |
| refbuf delay, falling | 111.7 / 151.4 | 117.7 / 159.7 | 117.4 / 158.1 |
| fdiv rise, bench inv_8 | 34.2 / 47.1 | 41.6 / 56.7 | 41.7 / 56.8 |
| fdiv fall, bench inv_8 | 33.8 / 47.3 | 38.5 / 53.7 | 38.5 / 53.7 |
| fdiv rise, mlc_tspc16 stage | 39.7 / 55.2 | 49.7 / 68.2 | not run |
| fdiv fall, mlc_tspc16 stage | 37.9 / 53.6 | 44.7 / 63.0 | not run |
| fdiv rise, mlc_tspc16 stage widened | not run | 39.6 / 54.7 | 39.7 / 54.9 |
| fdiv fall, mlc_tspc16 stage widened | not run | 36.9 / 51.7 | 36.9 / 51.7 |

The ref_buf rising edge slows by 28 % at typical and 26 % at slow_hot, and the falling edge by 19 % and 18 %. A copy of mlc_refbuf with the output stage widened to 11u/5.5u (ng=2) in `build/runs/bbpd3/mlc_refbuf.sp` gives the old edge back. Its rising delay is then 2.0 ps longer than with the one-gate arbiter at both corners, against 5.4 and 7.3 ps with the committed receiver. The falling delay stays 5.7 and 6.7 ps longer, because the wider stage loads the Schmitt node. The widened stage in the fdiv rows is 3.2u/1.6u, then 10u/5u at ng=2.

The mlc_tspc16 output stage is weaker than the sg13g2_inv_8 (8.96u/5.92u) that the bench puts in its place, so the real fdiv edges are 16 % slower than the bench's with the old arbiter and 19 % slower with the new one. With the new arbiter its rising edge slows by 25 % at typical and 24 % at slow_hot, to 50 ps and 68 ps.

## Edge match sets the mean offset

The nominal offset follows the difference between the ref_buf and fdiv rising edges, at about 0.24 ps of offset per ps of edge difference (positive when ref_buf is the slower edge). On a linear edge this places the arbiter's decision near a third of the supply, well below the half-supply points where the bench measures the lag. Speeding up one input alone therefore moves the offset rather than removing it.

| receiver | fdiv driver | ref_buf rise | fdiv rise | nominal offset |
|---|---|---|---|---|
| committed | bench inv_8 | 46.8 | 41.6 | 0.98 |
| committed | mlc_tspc16 stage | 46.5 | 49.7 | -0.73 |
| committed | mlc_tspc16 stage widened | 46.8 | 39.6 | 1.51 |
| 11u/5.5u | bench inv_8 | 36.9 | 41.7 | -1.50 |
| 11u/5.5u | mlc_tspc16 stage | not run | not run | -3.22 |
| 11u/5.5u | mlc_tspc16 stage widened | 37.0 | 39.7 | -0.99 |

Figures at typical in ps. With the one-gate arbiter and the real mlc_tspc16 stage the nominal offset was -0.75 ps. The bench's inv_8 makes fdiv 8 ps faster than the real stage, which moves the nominal offset by 1.7 ps, so the arbiter bench now drives fdiv through a copy of the real stage. With it the nominal offset at typical is -0.69 ps (scratch run of `arbiter.nominal`).

For mlc_tspc16 this means that the 25 fF alone does not call for a change, because with the committed receiver the real stage gives -0.73 ps, the closest to zero of the pairs we ran. If mlc_refbuf is widened to give the injection path its old edge, the mlc_tspc16 output stage must be widened with it (the 10u/5u row above). That stage puts 4.8 um instead of 3.6 um on q4, which must still be checked in `benches/blocks/tspc16.sp`. We have not run that bench or the loop with any of these cells.

## Where the remaining spread comes from

We switched the kit mismatch off in chosen parts with `mm_ok=0` on the devices of our cells and on a renamed copy of the kit cells (typical, 20 samples, committed receiver, bench inv_8). With mismatch off everywhere, two samples both gave the nominal 0.976 ps.

| mismatch in | mean | rms | worst sample |
|---|---|---|---|
| every device | 0.96 | 0.80 | 2.71 |
| mlc_bbpd only | 1.23 | 0.56 | 2.40 |
| every device but mlc_bbpd | 0.98 | 0.41 | 1.92 |
| mlc_refbuf only | 0.93 | 0.27 | 1.57 |

The arbiter alone gives 0.56 ps here against 0.38 ps in the block bench, most likely because the threshold spread of its input devices is turned into time by an edge that is slower in this deck. Outside the arbiter, mismatch in mlc_refbuf changes the shape of the ref_buf edge and so the time between its third-supply and half-supply points, which gives 0.27 ps. The remaining 0.30 ps (in quadrature) is in the fdiv inverters, the lock detector and the pulse generator, which we did not split further.

The one variant we tried was the wider receiver above. Its spread of 0.71 ps is within the sampling error of 20 samples of the 0.80 ps before, and it moves the mean to -1.48 ps. With the mlc_tspc16 stage widened as well, so that both edges are back near their old values, the spread was 0.72 ps and the mean -0.90 ps. Faster edges alone therefore do not bring the spread under 0.6 ps.

## Recommendation

The three-gate arbiter cuts the spread and mean plus 3 sigma at both corners we ran and can go into `circuits/mlc_bbpd.sp`, although its nominal offset at slow_hot is 0.23 ps larger than before. It does not meet the 2 ps budget in any of the five arrangements we ran (best 3.07 ps), and even with zero mean the rms of 0.7 to 0.8 ps gives more than 2 ps. The whole loop has not been run with it. mlc_refbuf should stay as committed unless the mlc_tspc16 output stage is widened with it, because the wider receiver alone puts the offset at -1.5 ps in the bench and -3.2 ps with the real divider stage.

Runs, all under `build/runs/bbpd3/` (netlists `cells_old.sp` with the committed cells, `cells.sp` with the new arbiter, `cells_w11.sp` with the new arbiter and the wider receiver):

| run | folder |
|---|---|
| mismatch, three nand2_2 | `mc3/<corner>` |
| nominal, three nand2_2 | `nom3/<corner>` |
| mismatch and nominal, refbuf 11u/5.5u | `mc3w11/typical`, `nom3w11/<corner>` |
| mismatch, mlc_tspc16 stage | `mc3tspc/typical` |
| mismatch, refbuf 11u/5.5u and mlc_tspc16 stage widened | `mc3fast/typical` |
| nominal, mlc_tspc16 stage and widened stage | `nomtspc_<netlist>/typical`, `nomtspcwide_<netlist>/typical` |
| mismatch confined | `quiet`, `arbonly`, `arbquiet`, `refonly`, each `/typical` |
| edges and delay | `loads_<old or new>_<inv8 or tspc>/<corner>`, `loads_w11_inv8/<corner>`, `loads_cells_tspc_wide/<corner>`, `loads_cells_w11_tspc_wide/<corner>` |

## Run time of the mismatch bench

`arbiter.measure` runs one ngspice deck per mismatch sample, and each sample used to take ten
transients of 2.9 ns: one at zero source lag for the pins' skew, six halvings on the first side and
three on the second. That was about 0.27 processor minutes a sample at typical and slow_hot, and the
20 samples may soon run twice per corner. The bench now takes 41 to 44 % less time per sample and gives
the same offsets, except three samples at slow_hot that moved by 0.007 ps at most. All figures below come from the schematic, with the cells and model lines of the
sign-off run of a08a694 frozen in `/work/runs/s20/arbiter/frozen/<corner>`.

### Where a sample's time goes

We timed the runs of sample 1 at typical with ngspice's own counters (`/work/runs/s20/arbiter/explore/s1`).

| part of a sample | processor time |
|---|---|
| loading the deck (kit models, cells, mismatch draws), once a sample | 0.82 s |
| operating point, every run | 211 iterations, about 0.16 s |
| transient to 1.4 ns (idle and the cycle that sets the held state) | 0.44 s |
| 1.4 to 2.13 ns (second edge, skew) | 0.24 s |
| 2.13 to 2.9 ns (decision and judge) | 0.22 s |

More than half of every run comes before the second edge and is the same in every run of one side,
and only a fifth comes after the decision. A shorter run therefore saves little, and fewer runs is what
pays. The operating point is also far dearer in some samples. With both inputs high at time zero, the
SR latch and the hold latch sit at their metastable points (both arbiter nodes at 0.61 V in sample 1),
and in samples 8 and 11 at typical and 16 and 20 at slow_hot every operating point fails gmin stepping
and ends in source stepping. Those samples cost two to three times as much as the others, before and after.

### The search on race reads

The difference of the two arbiter nodes, V(div_first_bar) - V(ref_first_bar), which we call the race,
is read every 10 ps from 0.10 to 0.60 ns after the second source edge in every run. It is negative when
fdiv wins. Before the latch regenerates it is close to linear in the lag, so two runs give a secant step
to the flip. Early reads reach several ps but cross zero up to 0.1 ps away from the flip (sample 1 at
typical: 8.07 ps at 0.17 ns, 7.99 ps at 0.20 ns, 7.96 ps from 0.30 ns on, against decisions that flip
between 7.95 and 7.97 ps). The search takes the latest read at which two runs are still inside 0.3 V.

The answer is still the grid cell that halving ends in, and every run that places it is a full run
judged on early as before. On the first side a cell is final when its odd boundary has been run and its
other boundary is either run or further from the race's zero than its uncertainty. The odd boundary is
the one halving runs last, so its skew is the one that went into the offset before, and it is always
run. On the second side both boundaries are always run, for the reason in the next section, and the
reads only choose them. A side that needs more than six runs falls back to halving. The zero-lag run
stops 0.3 ns after the edge, because only its skew is needed, except when zero lag lies inside the
first side's window (|skew| below 8 ps, samples 2, 8, 10, 11 and 17 at typical). Halving kept that run's
decision as one end of the window, and the bench takes it from the race at 0.29 ns, or from a full run
when the race is still below half the supply there.

ngspice cannot branch a transient, so the bench drives one ngspice process a sample in pipe mode
(`ngspice -p`) and sends each run's commands from Python. Files, slots and the ledger of processor time
are kept as `sim.run` keeps them, and the log of every sample holds the whole session.

The samples now take 5.5 to 5.6 runs on average, the zero-lag run included: 2.5 to 2.6 on the first side
and 2.0 on the second.

### Results

Side-by-side runs, each with one ngspice process for the present bench and one for the old one, seeds
1 to 20 (`/work/runs/s20/arbiter/pair_v7/<base or new>_<corner>`). The old bench reproduced the
sign-off figures exactly.

| figure | typical before | typical after | slow_hot before | slow_hot after |
|---|---|---|---|---|
| bbpd_mean_ps | -0.6634 | -0.6634 | -1.0787 | -1.0789 |
| bbpd_sigma_ps | 0.8156 | 0.8156 | 1.0942 | 1.0936 |
| bbpd_3sigma_ps | 3.1102 | 3.1102 | 4.3614 | 4.3599 |
| worst sample | 1.8700 | 1.8700 | 3.1020 | 3.1020 |
| largest hysteresis | 0.2780 | 0.2780 | 0.2560 | 0.2700 |
| processor minutes, 20 samples | 5.34 | 3.14 | 5.59 | 3.14 |
| runs a sample | 10 | 5.6 | 10 | 5.5 |

At typical every sample is the same to the printed digits. At slow_hot 17 samples are the same, and
samples 3, 4 and 20 moved by +0.007, -0.006 and -0.006 ps. Those three come from the history of the
ngspice session, as the section after next explains. `arbiter.nominal` gave the same offset and
hysteresis as before at typical (-0.7835 and 0.171 ps), slow_hot (-1.050 and -0.062 ps) and fast_cold
(-0.428 and -0.112 ps), in 0.08 to 0.12 processor minutes against 0.16 to 0.19
(`/work/runs/s20/arbiter/nominal/<corner>`).

We ran fast_cold once, the same way (`/work/runs/s20/arbiter/pair_v7/<base or new>_fast_cold`). Every
sample is the same as before (bbpd_mean_ps -0.3826, bbpd_sigma_ps 0.5448, bbpd_3sigma_ps 2.0171), and
the 20 samples took 2.11 processor minutes against 3.47, 39 % less. The runs are cheaper at that
corner, so loading the deck weighs more.

### Tries

| try | processor time | what moved |
|---|---|---|
| zero-lag run stopped 0.15 or 0.3 ns after the edge | about 0.15 s a sample | nothing, the run follows the full run up to its end (skew -8.513 ps either way in sample 1) |
| race-guided search, cells taken from the reads on both sides | 45 % less at typical, 47 % at slow_hot (not side by side) | nothing at typical, 15 of 20 samples by up to 0.22 ps at slow_hot, dropped |
| race-guided search, reads trusted on the first side only (kept) | 41 % less at typical, 44 % at slow_hot | samples 3, 4 and 20 at slow_hot, by 0.007 ps at most |
| state-setting cycle of 0.6 ns instead of 1.2 ns, samples 1 to 6 at typical | 6 % less, within the machine's spread | flips by up to 0.004 ps, offsets by up to 0.0015 ps, dropped |
| pulse generator replaced by 6 fF on ref_buf, nominal at typical | none | first-side flip at the pins by -0.031 ps, second by -0.039 ps, offset by +0.020 ps, dropped |
| lock detector replaced by 4 fF on each input, nominal at typical | 42 % less | flips at the pins by +0.011 and +0.007 ps, offset by +0.093 ps (one cell on one side), dropped |

The runs of the dropped tries are in `/work/runs/s20/arbiter/v5_<corner>` and
`/work/runs/s20/arbiter/variant`. The flips there are the race's zero on each side, and the loads were
tried without mismatch only. Any change to the deck moves every flip a little, and a flip that crosses
a grid boundary moves that sample's offset by half a cell (0.125 ps), which is what the lock detector
try shows. A move of 0.004 ps crosses a boundary on about one side in 30. The mismatch draws also
follow the instance order, so taking devices out of the pulse generator or the lock detector, which
come before mlc_bbpd in the deck, gives every later device a new draw and every sample a new offset.
The lock detector is the one load worth a closer look, because it took about 40 % of the deck's time
in that run. A copy that keeps its input gates and drops the capture path would have to be shown equivalent
at every corner, and its samples would no longer match the sign-off draws.

### Held-low early is late at slow_hot

On the second side early is held low and has to rise when fdiv wins. At slow_hot it starts to rise
about 0.25 ns after the race has settled, and near the flip the race settles late, so at the judge
(0.8 ns after the edge) early is still low or on its way for lags just before the race's zero. In
sample 7 the race crosses zero between 11.236 and 11.286 ps of source lag. At 10.936 ps it has settled
0.5 ns after the edge, and early reads -0.02 V at 0.7 ns and 0.63 V at the judge. At 11.036 and
11.136 ps early reads 0.41 and 0.12 V at the judge, so the judged flip lies 0.2 to 0.35 ps before the
race's zero (`/work/runs/s20/arbiter/probe7`). On the first side early has to fall, and there the race
and the judged decision flip between the same two lags (11.061 and 11.086 ps). The second side's flip
at slow_hot, and with it the hysteresis (-0.062 ps at nominal), is therefore partly the judge rather
than the arbiter, and the offset carries half of that shift. The bench keeps the judge as it was, so
that its figures stay comparable. A longer judge or a decision read from the race would move the
slow_hot figures.

### Runs depend on the runs before them

A run's result depends slightly on the runs before it in the same ngspice session, most likely because
the metastable operating point at time zero is solved from where the previous run left off. In sample 3 at slow_hot the second side's run at 7.615 ps gave a skew of -9.843 ps after a run
at 7.865 ps and -9.829 ps after one at 7.365 ps. The old halving and the present search run different
lags before the same run, which is what moved samples 3, 4 and 20 at slow_hot. A decision near a grid
boundary could move the same way, by a whole cell, but none did in the 120 sides we ran.
