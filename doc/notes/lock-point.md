# Where the injection holds the tank at the presets

The presets park vctrl where the injection, holding the free-running offset, puts fdiv at the pump's
zero. The whole-transistor runs of `make -j 6 locks` on commit 55be7f3 still sat 1.1 to 3.2 ps after
that zero, 65 cycles after the 90 degree step, and the split runs, which started the transistor
loop at the phase where the settling run ended, moved by up to 5.2 degrees over their 20 cycles in
lock against the 5 allowed (`doc/notes/spur-window-rest.md`).

## How the hold point was found

The lock bench puts the hold point together from block runs: the injection bench's transfer curve
(phase change of one pulse against where it lands after a rising tank crossing), the pulse centre's
delay from the whole loop's probe edge, the divider's delay from the whole loop's free run, and the
free-running offset that the presets choose.

## What the loop does instead

We read the tank's phase at every pulse in the six whole-transistor runs above (scratch analysis of
their run folders, not committed): the pulse centre, the crossings before it extrapolated to it, and
the tank's frequency between pulses, from six cycles after one pulse to one before the next. Two
scratch decks of the whole loop with the pump parked and vctrl held by a source, reference on,
30 cycles at m50 typical and 40 at m64 slow_hot (13.5 and 13.9 processor minutes), gave the same
figures with the pulse centre read directly. Three things differ from the presets' sum.

1. **The pulse centre moves with the tank's phase.** The tank reaches the pulse generator's output
   through the injection pair's gates. In the injection bench's 16 runs at m64 slow_hot the centre
   lies 732.0 to 737.6 ps after the reference edge, depending on where on the tank it lands. The
   whole loop's probe pulse landed 138.6 degrees after a crossing and the hold point lies near 235,
   so the centre in lock comes 3.4 ps after the probe's. The parked decks' periodic pulses came
   2.0 ps (m50 typical) and 3.1 ps (m64 slow_hot) after the probe's delay, and the bench's curve gives
   2.0 and 3.4 ps there. That is 3.6 and 7.8 degrees of the hold point.
2. **The balance came from the curve's slope.** The presets took the free-running offset as
   beta f_ref f_osc times the timing residual. At m64 slow_hot the curve itself, read at the hold
   point, asks for -71.1 ppm against -60.0 from its slope, and at m64 fast_cold -164.4 against
   -191.7 (hand runs of `benches/lock.py --run split` on this code).
3. **The tank runs at another frequency between pulses in lock.** Against its free run at the same
   vctrl, the tank between pulses ran 42 ppm slow at m50 typical and 44 ppm fast at m64 slow_hot in
   the parked decks, with the pump parked, and 42 and 45 ppm in the whole-transistor runs; at the
   other corners -20 to -39 ppm in m50 and +3 and -10 ppm in m64. The injection bench's tank,
   without the divider's load, runs 1.7 to 1.9 % above the loop's (scratch runs of its deck with a
   periodic reference, which did not lock), so the bench can't give this shift. It is not in the
   presets.

## Fix

The injection bench keeps the pulse centre's delay at each of its 16 runs, and
`injection.centre_at` reads it at any phase. The lock bench moves the probe's pulse delay by the
difference between the phase it asks for and the probe's own (`lock.pulse_shift`), in the alignment
and at the hold point. `lock.hold_point` finds the phase where fdiv lies at the pump's zero with
that move, and the balance is the curve itself there (`injection.change_at`). The split run now
starts the transistor loop at that hold point, and the settling deck's kicks land at the centre
the tank gives the pulse there. The injection bench is back on mlc_bias, as the loop has it.

The in-lock frequency shift (item 3) stays out of the presets: a deck that shows it is the whole
oscillator and divider chain with a periodic reference, about 4 processor minutes without the
drivers (whose load moves the tank by about 210 ppm) and 14 with them, against a sign-off run that
is already near its 290.

## Results

See `doc/lock-runs.rst` for the runs on this code. In the hand split runs at m64 slow_hot, m64
fast_cold and m50 slow_hot, the phase band in lock came to 0.87, 3.95 and 0.92 degrees, against 3.1,
5.2 and 2.7 (sign-off run of commit 55be7f3) and 3.4, 3.7 and 5.0 (commit 6d4a656). At m64
fast_cold the phase still rose by 5.4 degrees over the window with the injection's time constant,
so the hold point there is that far from the transistor loop's (2.3 ps).

In the whole-transistor runs of `make -j 6 locks` on commit b0339fe, 65 cycles after the step, the
spur windows sat +0.73 / +1.01 / +1.11 ps (m64) and -0.95 / +1.00 / -0.33 ps (m50) from the zero
the presets aim at (typical / slow_hot / fast_cold), against +1.08 / +3.01 / +2.55 and
+1.37 / +3.15 / -1.58 ps with the presets of commit 55be7f3, and 0.25 to 1.17 ps of that is the
step's residue on C1 by the step model (`doc/lock-runs.rst`). About 1 ps is left. The in-lock frequency shift of item 3
would move the hold point by +0.07 / +2.2 / -0.23 ps in m64 at the same corners (its shift over beta),
which matches neither the size nor the sign of what is left at typical and fast_cold, so the rest
is not traced yet.
