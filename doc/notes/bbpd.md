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
