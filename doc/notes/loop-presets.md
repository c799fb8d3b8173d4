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
