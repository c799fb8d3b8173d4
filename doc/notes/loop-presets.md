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
