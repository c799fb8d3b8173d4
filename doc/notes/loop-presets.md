# Lock bench presets

## Slow start-up drift

See `vco-bias-settling.md`. The presets are read from free runs of the whole loop (reference held
low, pump frozen) from 10 ns on, after the oscillator's bias has settled.

## The time step moves the frequency

The first search for the control voltage ran its free runs at 3.125 ps a step and found 0.694 V at
code 13. The lock deck was then moved to 4 ps a step to save time, and the same search at 4 ps put
32 fref near 0.79 V, 5 to 6 MHz away. The trapezoidal rule shortens an LC oscillator's period by about
(omega h)^2 / 12, which is 0.13 % at 3.125 ps and 0.22 % at 6.4 GHz with 4 ps. The presets are
therefore always found with the same deck and the same step as the lock run, and the step is a
property of the deck (`benches/loop.py`), not of the caller.

The second search assumed a bilinear fit of frequency in code and vctrl was good to 15 mV. It was
not, because of the varactor's curvature, so the search now repeats its bracket of four runs around
each new estimate, up to three rounds, until the estimate falls inside the bracket.

## The trapezoidal rule at 4 ps stopped the lock run

With 4 ps steps the whole-loop run stopped at 40.5 ns, on the eighth reference edge, with "timestep
too small" at the branch of the bias supply. The same deck ran through with Gear integration at 4 ps
and with the trapezoidal rule at 3.125 ps (50 steps an oscillator cycle). Gear damps the tank
numerically, which would flatter the lock, so the lock deck uses the trapezoidal rule at 3.125 ps.

## Progress lines stopped the lock run at 40 ns

The lock run prints its simulated time every 40 ns through `stop when time > T`, a shell echo and
`resume`. The first version set all the stop conditions before `run`. A condition stays true once its
time has passed, so every `resume` stopped again at once, and the run ended at 40 ns with no error,
leaving a data file one twelfth as long. Each condition is now deleted before the next one is set
(`delete all`), and `loop.figures` fails a run whose data ends before its last reference cycle.

## The divider had no operating point at slow_cold

See `slow-cold-op.md`. The lock deck sets the four flip-flop outputs of mlc_tspc16 to 0 V with .ic,
as a reset would. A 1 ns ramp of the divider supply also gave an operating point, but the divider's
bias then took about 25 ns to come up, and fdiv toggled once in a 14 ns free run at typical, slow_hot
and slow_cold, too late for the presets' free runs.

## The first reference edge came 4 oscillator cycles off

In the first lock run with the new detector (m64, typical) fdiv rose 664 ps before the first reference
edge instead of about 50 ps, the pump drove vctrl from 0.49 V to 0.13 V, and the loop slipped for all
100 cycles. The start had been taken from the first fdiv edge of a free run at a nearby vctrl, 2.8 ns
into the run, while the oscillator was still growing. At that amplitude the divider's first count
depends on small differences between runs, and the lock run counted four oscillator cycles fewer.
The lock bench now runs one more free run at exactly the lock presets, with loop_en rising at the
same time as in the lock run, and starts the reference after the first fdiv edge past 10 ns. That
free run is the lock run itself up to the first reference edge, so vctrl at that edge is compared with
it (1.5 mV of the varactor's own start-up drift was seen in both). The last free run must cover a whole
fdiv period past 10 ns, which at 156.25 MHz is 16.4 ns, so it runs longer than the preset runs.

## Search runs without the detectors

The presets took 35 to 37 minutes of each lock bench in a sign-off run with eight benches at a time,
most of it in ten whole-loop free runs of 16 ns. The PFD, arbiter, lock detector and pump do nothing
in a free run (the reference is held low and the pump parked), but they are about half the loop's
devices. The band search, the trim's two tap runs and the two runs near the vctrl root now leave
them out and keep the loop filter on vctrl (`loop.deck(..., detectors=False)`). At m64, band 12 and
0.483 V such a run gave a frequency 2.6 ppm from the whole loop's, against a lock range of about
900 ppm, in about a third of the time. The divider's delay, which the alignment needs, changes with
the load on fdiv, so it is read from one whole-loop free run at the preset, beside the pump and
injection runs. The final free run at the lock presets stays the whole loop, because up to the first
reference edge it is the lock run itself. The delay-line sweep and the arbiter run, which need no
preset, now run beside the search.

## The alignment picked a zero the logic would not reach

The delay line spans 289 ps at typical, nearly two periods of 6.4 GHz, so the arbiter's zero recurs
every 66 codes or so. The bench took the code with the smallest error over the whole line. In a run
at m64 typical, a 0.15 mV change of the vctrl at which the divider delay was read moved that choice
from code 74 to code 8, because the two codes' errors were +0.27 and -0.27 ps. The logic's binary
search starts at code 64 and drags the oscillator along in sub-steps, so it ends on the zero nearest
64. The bench now lists every zero of the error along the line and keeps the one nearest 64
(`lock.align`). At m64 typical the sign-off run's choice (74) was already that one.

## The loop's pulse came 11 to 13 ps later than the delay-line sweep said

The first transistor run started in lock (m64, typical, code 71) settled about 32 degrees of the
oscillator away from the phase it was started at, and took 15 cycles to get there. The start had been
taken from the delay-line sweep, which loads ref_buf with 20 fF and puts the injection pair's drains on
vdd. A whole-loop run with one reference edge gave 579.0 ps from the reference's mid-swing crossing to
the pulse centre at code 71, against 566.0 ps in the sweep, and 92.4 ps to ref_buf against 87.2 ps.
The loop's ref_buf carries the PFD, arbiter, lock detector, logic divider and pulse generator, and the
pulse drives the injection pair on a running tank.

The whole-loop free run at the preset now fires one reference edge at 15 ns, after everything it is
read for, and gives both delays with the loop's own loads at the preset code. The sweep's code-to-code
steps are kept and its offsets replaced, so the alignment, the reference start and the settling run
all use the loop's delays (pulse_load_shift_ps and buffer_load_shift_ps in the lock bench's output:
+11.3 ps and +5.9 ps at m64 typical, code 64).

## The alignment used the negative of fdiv's lag

`lock.align` took the lag of fdiv behind ref_buf at each code as lock_phase T - divider - pulse. In
lock the pulse centre sits lock_phase T after a rising tank crossing and fdiv rises a divider delay
after one, so fdiv's lag is pulse + divider - lock_phase T, wrapped to one oscillator period. The old
form found the code where fdiv leads by the arbiter's offset instead of lagging by it, which moves
the choice by about one code (twice the arbiter's 0.7 ps) and gave the wrong sign to the timing
residual that sets the balance point. The lock bench now uses the lag as derived here.

## Processor time of the search

The search in `benches/presets.py` runs in the lock, model and timing benches for each mode at every
corner, at 2.4 to 3.7 processor minutes a call in sign-off. It used to spend about half of that on two
stepped band runs (codes 8 and 20, then the guess and both its neighbours, 44 ns in all) and half on
the four vctrl runs at the band (13 ns each, read from 10 to 13 ns).

The band search now works as follows:

1. Two short runs at codes 8 and 20, read from 1 to 3.2 ns, give the guess. They read 600 to 4900 ppm
   low because the oscillator is still starting up, which moves the guess by 0.1 to 0.2 of a code.
2. The guess is taken on a line in 1/f^2 rather than in f, because the bank adds capacitance in
   proportion to the code. From the settled readings at m64 typical the line in f gave 12.72 (code 13)
   and the line in 1/f^2 gave 12.43 (code 12, the band).
3. One band run starts at the guess and is read like a vctrl run, so the point at the band is read the
   same way as the four vctrl points. ngspice runs it in pipe mode: the bench stops the run, reads the
   wave so far, alters the bank's PWL sources and resumes. Each neighbour on the target's side is read
   4 ns after its step until the nearest code has both sides.

The vctrl runs are unchanged. A call now simulates 77.7 ns instead of 96.3 ns when the guess is right.

The table compares the old and the new search run side by side, one ngspice each, at each corner and
mode (schematic, run folders /work/runs/s20/presets/cmp/base and /work/runs/s20/presets/cmp/new).

| Corner | Mode | Band | icp | dN | Counts | vctrl (V), old / new | kvco (MHz/V), old / new | Processor min, old / new |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typical | m64 | 12 | 27 | 68 | 6128, 6196 | 0.453999 / 0.453827 | 100.53 / 100.28 | 2.66 / 2.39 |
| typical | m50 | 13 | 36 | 49 | 4580, 4629 | 0.640871 / 0.640871 | 95.25 / 95.25 | 2.86 / 2.33 |
| slow_hot | m64 | 7 | 27 | 68 | 6116, 6184 | 0.526219 / 0.526219 | 127.36 / 127.36 | 2.97 / 2.77 |
| slow_hot | m50 | 8 | 38 | 46 | 4585, 4631 | 0.554790 / 0.554790 | 93.17 / 93.17 | 3.12 / 2.31 |
| fast_cold | m64 | 18 | 27 | 67 | 6113, 6180 | 0.633302 / 0.633302 | 116.56 / 116.56 | 3.11 / 2.50 |
| fast_cold | m50 | 18 | 36 | 49 | 4584, 4633 | 0.639197 / 0.639197 | 90.48 / 90.48 | 3.00 / 2.85 |

Band, icp, dN and the counts are the same everywhere. Where the old search also read the band's
point as the first code of a run, vctrl and kvco are identical to the last digit. At m64 typical the
old search guessed code 13 and read code 12 after a step of the bank, 19 ppm above the reading from
start-up, which moves vctrl by -0.17 mV and kvco by -0.25 %. The band runs took 33 % less processor
time over the six calls and the whole call 15 % less (17.7 to 15.1 minutes), against 19 % less
simulated time. The machine was loaded by other runs, and the same deck took from 0.33 to 0.63
processor minutes, so the per-call figures scatter by about that much. A second pair at typical
(/work/runs/s20/presets/cmp2) gave 2.69 / 2.22 minutes at m64 and 3.19 / 2.22 at m50, with the same
presets.

### What was tried

| Try | Gain | What it moved | Kept |
| --- | --- | --- | --- |
| Short runs for codes 8 and 20, guess in 1/f^2, one piped band run starting at the guess | band runs 33 % less, the call 15 % (19 % of simulated time) | m64 typical: vctrl -0.17 mV, kvco -0.25 % | yes |
| Codes 8 and 20 read inside the piped run, code 20 2 ns after its step | one band run of 19 to 25 ns | code 20 read 1.2 % high, guess one code off; the band's point 27 to 45 ppm low; m50 typical: vctrl -1.5 mV, kvco +2.6 % | no |
| Two vctrl points in one deck, two copies of the circuit | none: 17 % more than two runs | one point 3.4 ppm | no |
| Windows of 2 ns centred on the old ones (10.5 to 12.5 ns) | 4 % of each vctrl run | +0.6 to +4.7 ppm at the four points | no |
| Bias, bank and tail nodes as .ic from a run at 0.4824 V, start-up 5 ns | vctrl runs 8 ns instead of 13 ns, about 40 % of the call's simulated time with the new band search | +18 to +34 ppm at the four points (m64 typical), which through the quadratic gives vctrl -1.6 mV and kvco -1.1 % | no |

Codes 8 and 20 read inside one run failed because a bit switched off settles slowly. Its switch nodes
return to vdd through the 20 kOhm bias resistors, and 2 ns after the step the frequency is still 1.2 %
high. The band's point, read 4 ns after a step, came out 27 ppm (m64) and 45 ppm (m50) below the
reading from start-up. At m50 typical the near points lie only 17 mV from that point, so the
quadratic weights it by about 0.66, which moved vctrl by 1.5 mV. The band's point is therefore always
the first code of the band run.

The .ic start-up was dropped because the reading from 10 to 13 ns has not settled. At 0.4824 V (m64,
band 12, typical) the frequency from 14 to 28 ns stays 18 +- 3 ppm above it, which is 1.1 mV of
vctrl, and a start from the slow nodes' values lands near that settled frequency. Any start-up short
enough to matter therefore moves vctrl by more than 0.5 mV. Taking it would cut the call by about
40 % of its simulated time, and it needs a decision that the presets follow the settled frequency
rather than the reading at 10 to 13 ns. The warm start also rings by up to 1000 ppm for the first
2 ns, so it cannot be read before about 4 ns. Note that with KLU an .ic on a node that joins only
rppd resistors (xvco.vb_hi, xvco.vb_lo) stops the run ("KLU mode cannot create a new element").
